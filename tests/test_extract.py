# ==========================================================================
# test_extract.py : merged extraction of led_bias and rz_bias
# ==========================================================================

from pathlib import Path

import pytest

from scout_pixel import extract, layout_bias

PORTS = ("VDDA", "VSS", "OUT")

MAGIC = """\
* NGSPICE file created from cell.ext - technology: sky130A

.subckt cell VDDA VSS OUT
X0 OUT OUT VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 ad=1.131 pd=8.09 as=1.131 ps=8.09 w=7.8 l=0.5 M=288
X1 OUT VDDA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
C0 OUT VSS 3.92176f
C1 m1_3824_17597# VSS 6.16844f $ **FLOATING
.ends
"""


def devices(lines):
    return [line for line in lines if line.startswith("X")]


def test_merged_instance_takes_mult():
    first, second = devices(extract.merged_lines(MAGIC, "cell", PORTS))
    assert first.endswith(" M=288 mult=288")
    assert "mult" not in second


def test_capacitors_and_header_kept():
    lines = extract.merged_lines(MAGIC, "cell", PORTS)
    assert ".subckt cell VDDA VSS OUT" in lines
    assert sum(line.startswith("C") for line in lines) == 2
    assert lines[-1] == ".ends"


def test_port_order_must_match():
    with pytest.raises(extract.ExtractError, match="subckt"):
        extract.merged_lines(MAGIC, "cell", ("VSS", "VDDA", "OUT"))


def test_missing_ends_fails():
    with pytest.raises(extract.ExtractError, match="ends"):
        extract.merged_lines(MAGIC.replace(".ends\n", ""), "cell", PORTS)


def test_garbled_line_fails():
    text = MAGIC.replace("C0 OUT VSS 3.92176f", "C0 OUT VSS three")
    with pytest.raises(extract.ExtractError, match="line 6"):
        extract.merged_lines(text, "cell", PORTS)


def test_continuation_line_fails():
    text = MAGIC.replace(" w=2 l=2\n", "\n+ w=2 l=2\n")
    with pytest.raises(extract.ExtractError, match="cannot be read"):
        extract.merged_lines(text, "cell", PORTS)


def test_device_outside_the_kit_fails():
    text = MAGIC.replace("sky130_fd_pr__nfet_g5v0d10v5", "nokit_nfet")
    with pytest.raises(extract.ExtractError, match="not a kit device"):
        extract.merged_lines(text, "cell", PORTS)


def test_mult_written_twice_fails():
    text = MAGIC.replace("M=288", "M=288 mult=288")
    with pytest.raises(extract.ExtractError, match="not a kit device"):
        extract.merged_lines(text, "cell", PORTS)


def test_netlist_without_devices_fails():
    text = "\n".join(line for line in MAGIC.splitlines() if not line.startswith("X"))
    with pytest.raises(extract.ExtractError, match="no device"):
        extract.merged_lines(text, "cell", PORTS)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(extract.ExtractError, match="no layout"):
        extract.extract(gds=tmp_path / "none.gds", out=tmp_path / "out.spice")


def test_merge_only_in_the_merged_script():
    assert "ext2spice merge conservative" in extract.tcl("a.gds", "cell", "cell.spice", True)
    assert "merge" not in extract.tcl("a.gds", "cell", "cell.spice", False)


# --------------------------------------------------------------------------
# rz_bias
# --------------------------------------------------------------------------

RZ_MAGIC = """\
* NGSPICE file created from rz_bias.ext - technology: sky130A

.subckt rz_bias VDDA VCORE VSS EN IREF VSOURCE VCASC VBOOST
X0 VBOOST VBOOST VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 ad=1.131 pd=8.09 as=1.131 ps=8.09 w=7.8 l=0.5 M=4
X1 VDDA VBOOST VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.29 as=0 ps=0 w=10 l=10 M=8
C0 VBOOST VDDA 95.1f
.ends
"""


def test_rz_bias_takes_its_own_ports():
    lines = extract.merged_lines(RZ_MAGIC, layout_bias.RZ_TOP, layout_bias.RZ_PORTS)
    assert ".subckt rz_bias VDDA VCORE VSS EN IREF VSOURCE VCASC VBOOST" in lines
    assert [line.split()[-1] for line in devices(lines)] == ["mult=4", "mult=8"]
    with pytest.raises(extract.ExtractError, match="subckt"):
        extract.merged_lines(RZ_MAGIC, layout_bias.RZ_TOP, layout_bias.PORTS)


@pytest.mark.parametrize("full", [False, True])
def test_both_generators_extracted(monkeypatch, full):
    calls = []

    def record(gds=layout_bias.GDS, out=extract.MERGED, merge=True, cell=layout_bias.TOP,
               ports=layout_bias.PORTS):
        calls.append((Path(gds), Path(out), merge, cell, ports))
        return out

    monkeypatch.setattr(extract, "extract", record)
    extract.main(full=full)
    assert calls == [
        (layout_bias.GDS, extract.FULL if full else extract.MERGED, not full,
         "led_bias", layout_bias.PORTS),
        (Path("build/gds/rz_bias.gds"), Path("build/merged") / ("rz_bias.full.spice" if full
                                                                else "rz_bias.spice"),
         not full, "rz_bias", layout_bias.RZ_PORTS),
    ]


def test_rz_bias_script_flattens_its_own_cell():
    script = extract.tcl("rz_bias.gds", "rz_bias", "rz_bias.spice", True)
    assert "load rz_bias_flat" in script
    assert "ext2spice -o rz_bias.spice" in script
