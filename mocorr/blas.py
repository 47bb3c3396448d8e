# One BLAS thread for small fits

from threadpoolctl import ThreadpoolController

_controller = None


def one_thread():
    """A context that holds BLAS to one thread.

    The controller scans the loaded libraries once, at the first call, because threadpool_limits scans them
    again on every entry, about 5 ms, and a fit's folds and hybrid splits enter thousands of times.
    """
    global _controller
    if _controller is None:
        _controller = ThreadpoolController()
    return _controller.limit(limits=1, user_api="blas")
