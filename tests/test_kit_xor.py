"""No library cell is a kit cell: XOR of Activ, GatPoly and Metal1 against all
of sg13g2_stdcell finds nothing equal. The control copies a kit cell into a
temporary GDS (never into the project) and must be flagged."""
from conftest import CELLS


def test_no_cell_equals_a_kit_cell(verify, cell_file):
    p = verify("kit_xor.py", *[cell_file(c, "gds") for c in CELLS])
    assert p.returncode == 0 and f"{len(CELLS)} files against" in p.out and ", 0 equal" in p.out, p.out


def test_kit_xor_flags_a_copied_kit_cell(verify, python_exe, tmp_path):
    import subprocess
    copy = tmp_path / "copied.gds"
    script = ("import klayout.db as k, sys, os\n"
              "kit = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds')\n"
              "ly = k.Layout(); ly.read(kit)\n"
              "out = k.Layout(); out.dbu = ly.dbu\n"
              "out.create_cell('renamed_inv').copy_tree(ly.cell('sg13g2_inv_1'))\n"
              "out.write(sys.argv[1])\n")
    subprocess.run([python_exe, "-c", script, str(copy)], check=True)
    p = verify("kit_xor.py", copy)
    assert p.returncode == 1 and "EQUAL: renamed_inv" in p.out and "kit sg13g2_inv_1" in p.out, p.out


def test_kit_xor_refuses_nothing_to_compare(verify, python_exe, tmp_path, cell_file):
    """A GDS whose cell has no shape on the compared layers, a GDS with two
    top cells, and a kit file that does not exist: exit 2, never `0 equal`."""
    import subprocess
    empty, two = tmp_path / "empty.gds", tmp_path / "two.gds"
    script = ("import klayout.db as k, sys\n"
              "ly = k.Layout(); ly.dbu = 0.001; c = ly.create_cell('nothing')\n"
              "c.shapes(ly.layer(235, 4)).insert(k.Box(0, 0, 100, 100)); ly.write(sys.argv[1])\n"
              "ly2 = k.Layout(); ly2.read(sys.argv[3]); ly2.create_cell('second'); ly2.write(sys.argv[2])\n")
    subprocess.run([python_exe, "-c", script, str(empty), str(two), cell_file("inv_x1", "gds")], check=True)
    for args, why in (([empty], "has no shape on"), ([two], "2 top cells"),
                      ([cell_file("inv_x1", "gds"), "--kit", tmp_path / "none.gds"], "none.gds")):
        p = verify("kit_xor.py", *args)
        assert p.returncode == 2 and why in p.out and "equal" not in p.out, p.out
