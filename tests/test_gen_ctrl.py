"""Tests of the routed-netlist converter (tools/gen_ctrl.py) on a small typed netlist."""
import os
from pathlib import Path

import pytest

import gen_ctrl as gc

CASES = Path(__file__).resolve().parent / "cases"
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
PORTS = "CLK PCH_N RST_N D0 D1 DQ0 DQ1 VDD VSS".split()


def convert(verilog, ports=PORTS):
    return gc.convert(verilog, (KIT / "spice/sg13g2_stdcell.spice").read_text(),
                      (KIT / "lef/sg13g2_stdcell.lef").read_text(), ports)


def small():
    return (CASES / "ctrl_small.v").read_text()


def test_small_netlist_gives_the_typed_spice():
    assert convert(small()) == (CASES / "ctrl_small.spice").read_text()


def test_latch_pins_follow_the_kit_order_and_bus_bits_lose_their_brackets():
    line = next(l for l in convert(small()).splitlines() if l.startswith("XDQ_0_"))
    # kit order of sg13g2_dllrq_1: Q D GATE_N RESET_B VDD VSS
    assert line.split()[1:] == ["DQ0", "net1", "gate_n", "clear_n", "VDD", "VSS", "sg13g2_dllrq_1"]


def test_ports_in_the_order_the_levels_connect_ctrl():
    import gen_levels
    line = gen_levels.ctrl_line([f"D{i}" for i in range(16)], [f"DQ{i}" for i in range(16)])
    assert line.split()[1:-1] == gc.PORTS
    ports = gc.PORTS
    assert ports[:5] == ["CLK", "PCH_N", "RST_N", "CE", "WE"] and ports[-2:] == ["VDD", "VSS"]
    assert ports[5:9] == [f"A{i}" for i in range(4)] and ports[9:25] == [f"D{i}" for i in range(16)]
    assert ports[25:31] == ["CEQ", "WEQ"] + [f"AQ{i}" for i in range(4)]
    assert ports[31:47] == [f"DQ{i}" for i in range(16)] and len(ports) == 49


def test_missing_port_fails():
    with pytest.raises(gc.NetlistError, match="ports missing: CE"):
        convert(small(), ["CLK", "PCH_N", "RST_N", "CE", "D0", "D1", "DQ0", "DQ1", "VDD", "VSS"])


def test_port_of_the_netlist_not_in_ctrl_fails():
    with pytest.raises(gc.NetlistError, match="not in ctrl: D1"):
        convert(small(), ["CLK", "PCH_N", "RST_N", "D0", "DQ0", "DQ1", "VDD", "VSS"])


def test_unknown_cell_fails():
    text = small().replace("sg13g2_buf_1 input1", "sg13g2_buf_3 input1")
    with pytest.raises(gc.NetlistError, match="unknown cell sg13g2_buf_3"):
        convert(text)


def test_pin_the_cell_does_not_have_fails():
    text = small().replace(".X(net1)", ".Z(net1)")
    with pytest.raises(gc.NetlistError, match="pin Z of input1"):
        convert(text)


def test_open_input_fails():
    text = small().replace("sg13g2_buf_2 clkload0 (.A(gate_n));", "sg13g2_buf_2 clkload0 (.X(gate_n));")
    with pytest.raises(gc.NetlistError, match="input A of clkload0"):
        convert(text)


def test_two_ports_on_one_net_fail():
    text = small().replace("endmodule", " assign DQ[0] = D[0];\nendmodule")
    with pytest.raises(gc.NetlistError, match="are one net"):
        convert(text)


def test_port_tied_to_a_constant_gets_the_kit_tie_cell():
    text = small().replace(" assign DQ[1] = \\DQ[1]$latch_out ;", " assign DQ[1] = 1'b0;")
    out = convert(text)
    assert "Xtie_0 DQ1 VDD VSS sg13g2_tielo" in out
    assert "XDQ_1___DLATCH_NN0_ DQ_1__latch_out D1 gate_n clear_n VDD VSS sg13g2_dllrq_1" in out


def test_main_writes_the_title_line_and_fails_on_a_bad_netlist(tmp_path):
    bad = tmp_path / "bad.v"
    bad.write_text("module voust_ctrl (CLK);\n input CLK;\nendmodule\n")
    out = tmp_path / "ctrl.spice"
    assert gc.main([str(bad), str(out)]) == 1 and not out.exists()
