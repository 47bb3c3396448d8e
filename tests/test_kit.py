# Kit discovery checks

import re

import pytest

from mocorr import kit as kitmod
from mocorr.kit import Kit, KitError


def kit_subcircuit(kit, cell):
    # read the cell's lines straight from the kit netlist
    text = kit.netlist.read_text()
    match = re.search(rf"^\.subckt {cell} .*?^\.ends[^\n]*\n", text, re.M | re.S | re.I)
    if not match:
        pytest.fail(f"the kit netlist {kit.netlist} holds no subcircuit {cell}")
    return match.group(0)


def fake_kit(root, cells, netlist):
    # lay out the four files that find_kit looks for
    kit = Kit(root / "ihp-sg13g2")
    for path in (kit.models, kit.spiceinit):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("* placeholder\n")
    kit.cell_list.parent.mkdir(parents=True, exist_ok=True)
    kit.cell_list.write_text("\n".join(cells) + "\n")
    kit.netlist.parent.mkdir(parents=True, exist_ok=True)
    kit.netlist.write_text(netlist)
    osdi = kit.root / "libs.tech/ngspice/osdi"
    osdi.mkdir(parents=True, exist_ok=True)
    return kit, osdi


def test_find_kit_from_environment():
    print("finding the kit from PDK_ROOT")
    kit = kitmod.find_kit()
    assert kit.name == "ihp-sg13g2"
    assert kit.root.name == "ihp-sg13g2"
    assert kit.models.is_file() and kit.netlist.is_file()
    assert kit.osdi


def test_unsupported_kit_name():
    print("checking that the kit name nokit is refused by name")
    with pytest.raises(KitError, match="'nokit' is not supported"):
        kitmod.find_kit(pdk="nokit")


def test_missing_pdk_root(monkeypatch):
    print("checking that an unset PDK_ROOT fails")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kitmod.find_kit()
    monkeypatch.setenv("PDK_ROOT", "")
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kitmod.find_kit()


def test_kit_folder_without_files(tmp_path):
    print("checking that a PDK_ROOT without the kit's files fails naming the first one")
    with pytest.raises(KitError, match=r"cornerMOSlv\.lib is missing"):
        kitmod.find_kit(pdk_root=tmp_path)


def test_kit_without_osdi(tmp_path):
    print("checking that a kit without OSDI models fails")
    fake_kit(tmp_path, ["sg13g2_nokit_9"], ".subckt sg13g2_nokit_9 Y A VDD VSS\n.ends\n")
    with pytest.raises(KitError, match="no OSDI models"):
        kitmod.find_kit(pdk_root=tmp_path)


def test_unknown_cell():
    print("checking that an unknown cell is refused by name")
    kit = kitmod.find_kit()
    kit.check_cells(["sg13g2_nand2_1", "sg13g2_dfrbp_1"])
    with pytest.raises(KitError, match="sg13g2_nokit_9 is not in the kit's cell list"):
        kit.check_cells(["sg13g2_nand2_1", "sg13g2_nokit_9"])


def test_listed_cell_without_subcircuit(tmp_path):
    print("checking that a listed cell missing from the netlist fails")
    kit, _ = fake_kit(tmp_path, ["sg13g2_nokit_9"], ".subckt sg13g2_nokit_8 Y A VDD VSS\n.ends\n")
    with pytest.raises(KitError, match="sg13g2_nokit_9 has no subcircuit"):
        kit.check_cells(["sg13g2_nokit_9"])


def test_subcircuit_without_ends(tmp_path):
    print("checking that a subcircuit cut off before .ends fails")
    kit, _ = fake_kit(tmp_path, ["sg13g2_nokit_9"], ".subckt sg13g2_nokit_9 Y A VDD VSS\nR1 Y A 1k\n")
    with pytest.raises(KitError, match="no .ends"):
        kitmod.subcircuit(kit, "sg13g2_nokit_9")


def test_prepare_netlist(tmp_path):
    print("writing the sg13g2_dfrbp_1 netlist and comparing it with the kit")
    kit = kitmod.find_kit()
    folder = tmp_path / "build" / "netlists"
    path, ports = kitmod.prepare_netlist(kit, "sg13g2_dfrbp_1", folder)
    assert path == folder / "sg13g2_dfrbp_1.sp"
    assert ports == ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]

    # check the header line, then the body line by line
    header, body = path.read_text().split("\n", 1)
    print(f"header: {header}")
    assert header.startswith("* sg13g2_dfrbp_1")
    assert body == kit_subcircuit(kit, "sg13g2_dfrbp_1")
    assert body.count(".subckt") == 1 and body.count(".ends") == 1
    assert body.splitlines()[0].split()[2:] == ports


def test_prepare_netlist_unknown_cell(tmp_path):
    print("checking that no netlist is written for an unknown cell")
    with pytest.raises(KitError, match="sg13g2_nokit_9"):
        kitmod.prepare_netlist(kitmod.find_kit(), "sg13g2_nokit_9", tmp_path)
    assert not (tmp_path / "sg13g2_nokit_9.sp").exists()


def test_liberty_for():
    print("checking the kit Liberty chosen for each process")
    kit = kitmod.find_kit()
    assert kit.liberty_for("ss", 1.35, 125.0).name == "sg13g2_stdcell_slow_1p35V_125C.lib"
    assert kit.liberty_for("tt", 1.13, 47.0).name == "sg13g2_stdcell_typ_1p20V_25C.lib"
    assert kit.liberty_for("ff").name == "sg13g2_stdcell_fast_1p32V_m40C.lib"
    with pytest.raises(KitError, match="unknown process corner 'nokit'"):
        kit.liberty_for("nokit")


def test_file_digest(tmp_path):
    print("checking that the digest follows a file's content")
    first, second = tmp_path / "a.lib", tmp_path / "b.lib"
    first.write_text("model one\n")
    second.write_text("model two\n")
    before = kitmod.file_digest([first, second])
    assert kitmod.file_digest([first, second]) == before
    second.write_text("model two, changed\n")
    after = kitmod.file_digest([first, second])
    assert after != before
    assert kitmod.file_digest([second, first]) != after


def test_file_digest_missing_file(tmp_path):
    print("checking that a missing file fails the digest")
    with pytest.raises(FileNotFoundError):
        kitmod.file_digest([tmp_path / "nothing.lib"])
