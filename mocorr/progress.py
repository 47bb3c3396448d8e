# Progress of ngspice batches

import sys
import time

BAR_WIDTH = 30


def time_left(seconds):
    seconds = round(seconds)
    if seconds < 1:
        return "less than 1 s left"
    if seconds < 60:
        return f"about {seconds} s left"
    minutes, seconds = divmod(seconds, 60)
    if minutes < 60:
        return f"about {minutes} min {seconds} s left"
    hours, minutes = divmod(minutes, 60)
    return f"about {hours} h {minutes} min left"


def reporter(label, stream=None, clock=time.monotonic):
    """Return report(done, total) that shows how far the runs of one table are."""
    stream = sys.stdout if stream is None else stream
    isatty = getattr(stream, "isatty", None)
    terminal = bool(isatty and isatty())
    start = clock()
    state = {"tenth": 0, "width": 0, "finished": False}

    def estimate(done, total):
        elapsed = clock() - start
        if done <= 0 or done >= total or elapsed <= 0:
            return ""
        return ", " + time_left(elapsed * (total - done) / done)

    def write(text):
        stream.write(text)
        stream.flush()

    def report(done, total):
        # check the counts
        if total < 0:
            raise ValueError(f"progress of {label}: total {total} is negative")
        if done < 0 or done > total:
            raise ValueError(f"progress of {label}: {done} done lies outside 0 to {total} runs")
        if state["finished"]:
            return

        # say once that the cache held every run
        if total == 0:
            state["finished"] = True
            write(f"  {label}: no runs needed, the cache holds every sample\n")
            return

        # redraw the bar in place, padded over a longer previous one
        if terminal:
            filled = BAR_WIDTH * done // total
            bar = "#" * filled + "." * (BAR_WIDTH - filled)
            text = f"  {label}: [{bar}] {done}/{total} runs{estimate(done, total)}"
            padding = " " * max(0, state["width"] - len(text))
            state["width"] = len(text)
            if done >= total:
                state["finished"] = True
                write(f"\r{text}{padding}\n")
            else:
                write(f"\r{text}{padding}")
            return

        # write a plain line on entering a new tenth, or on every report of a short table
        tenth = 10 * done // total
        if tenth > state["tenth"] or total < 10:
            state["tenth"] = tenth
            state["finished"] = done >= total
            write(f"  {label}: {done}/{total} runs ({100 * done // total} %){estimate(done, total)}\n")

    return report
