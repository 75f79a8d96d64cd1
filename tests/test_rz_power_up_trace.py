# ==========================================================================
# test_rz_power_up_trace.py : terminal split of the power-up trace
# ==========================================================================

import pytest

from study.rz_power_up.trace import split

CELLS = """\
.subckt other a b
Xt3_A_0 d g s b sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
.ends other
.subckt rz_pixel VDDA VSS ANODE_A
Xt3_A_0 ANODE_A d_A CL_A VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
Xt3_A_1 ANODE_A d_A CL_A VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
Xccl_A_0 CL_A VSS sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
Xrc_A_0 VCASC CL_A VSS sky130_fd_pr__res_xhigh_po_0p35 l=10
Xu_A A B C sky130_fd_sc_hd__a211o_2
.ends rz_pixel
"""


def test_every_terminal_through_one_source():
    text, sources = split(CELLS)
    assert "Xt3_A_0 s_t3Ad s_t3Ag s_t3As s_t3Ab sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5" in text
    assert "Xt3_A_1 s_t3Ad s_t3Ag s_t3As s_t3Ab" in text
    assert "vs_t3Ad ANODE_A s_t3Ad 0" in text
    assert "Xccl_A_0 s_cclAp s_cclAm sky130_fd_pr__cap_mim_m3_1" in text
    assert "Xrc_A_0 s_rcAp s_rcAm s_rcAb" in text
    assert sources == sorted(sources)
    assert len(sources) == 4 + 2 + 3


def test_other_subcircuits_and_logic_untouched():
    text, _ = split(CELLS)
    assert "Xt3_A_0 d g s b sky130_fd_pr__pfet_g5v0d10v5" in text
    assert "Xu_A A B C sky130_fd_sc_hd__a211o_2" in text


def test_sources_inside_the_cell():
    text, _ = split(CELLS)
    lines = text.splitlines()
    ends = lines.index(".ends rz_pixel")
    assert all(lines.index(line) < ends for line in lines if line.startswith("vs_"))
    assert lines.index(".subckt rz_pixel VDDA VSS ANODE_A") < min(
        index for index, line in enumerate(lines) if line.startswith("vs_"))


def test_no_cell_refused():
    with pytest.raises(ValueError):
        split(CELLS.split(".subckt rz_pixel")[0])
