# Files of a build folder

import pytest

from mocorr.records import FlowError, read_plan, replacing


def test_replacing_keeps_the_old_file_on_a_stop(tmp_path):
    print("checking a plan written through replacing stays whole when the writer stops midway")
    path = tmp_path / "table.csv"
    path.write_text("index,group,slew_ps,load_ff,vdd,temp\n0,train,18.6,1,1.2,25\n")
    with pytest.raises(KeyboardInterrupt):
        with replacing(path) as handle:
            handle.write("index,group,slew_ps,load_ff,vdd,temp\n1,tr")
            raise KeyboardInterrupt
    assert read_plan(path) == [(0, "train", [18.6, 1.0, 1.2, 25.0])]

    # a finished block replaces it
    with replacing(path) as handle:
        handle.write("index,group,slew_ps,load_ff,vdd,temp\n3,spread,96.6,23.4,0.9,-40\n")
    assert read_plan(path) == [(3, "spread", [96.6, 23.4, 0.9, -40.0])]
    assert sorted(item.name for item in tmp_path.iterdir()) == ["table.csv"]


def test_read_plan_needs_the_file(tmp_path):
    print("checking a missing plan names the plan stage")
    with pytest.raises(FlowError, match="run the plan stage first"):
        read_plan(tmp_path / "absent.csv")
