import sys

import numpy as np
import pytest

from ginstrobe import spice

sys.path.insert(0, str(spice.ROOT / "benches"))
import power  # noqa: E402
from power import PowerError  # noqa: E402


# Mean current

def square(period=1e-9, low=1e-3, high=3e-3, duty=0.25, cycles=10, steps=400):
    time = np.linspace(0, cycles * period, cycles * steps + 1)
    current = np.where((time % period) < duty * period, high, low)
    return time, current


def test_mean_current_known_answer():
    time, current = square()
    # 1 mA with 2 mA more for a quarter of each period
    assert power.mean_current(time, current, 2e-9, 6e-9) == pytest.approx(1.5e-3, rel=2e-3)
    assert power.mean_current(time, np.full_like(time, -4e-6), 0.5e-9, 3.5e-9) == pytest.approx(-4e-6)


def test_mean_current_window_between_samples():
    time = np.array([0.0, 1.0, 2.0])
    current = np.array([0.0, 2.0, 4.0])
    # a ramp of slope 2 from 0.5 to 1.5 averages 2
    assert power.mean_current(time, current, 0.5, 1.5) == pytest.approx(2.0)


@pytest.mark.parametrize("start, stop", [(-1e-9, 2e-9), (2e-9, 11e-9), (3e-9, 3e-9), (4e-9, 2e-9)])
def test_mean_current_rejects_window_outside(start, stop):
    time, current = square()
    with pytest.raises(PowerError):
        power.mean_current(time, current, start, stop)


def test_mean_current_rejects_garbled_samples():
    time, current = square()
    bad = current.copy()
    bad[5] = np.nan
    with pytest.raises(PowerError):
        power.mean_current(time, bad, 1e-9, 2e-9)
    with pytest.raises(PowerError):
        power.mean_current(time[::-1], current, 1e-9, 2e-9)
    with pytest.raises(PowerError):
        power.mean_current(time[:1], current[:1], 0, 0)


# Supply a block

CORE = """* test core
.subckt dll_core in out en
+ vdd vss
Xrx in mid en vdd vss ck_rx
XCw mid vss cparasitic c=1f
Xline mid out vdd vss coarse_line
.ends dll_core
"""
BLOCKS = {"receivers": ["xrx"], "line": ["xline"]}


def test_split_core_gives_each_block_its_supply():
    text = power.split_core(CORE, BLOCKS)
    lines = text.splitlines()
    assert ".subckt dll_core_split in out en vdd_receivers vdd_line vss" in lines
    assert "Xrx in mid en vdd_receivers vss ck_rx" in lines
    assert "Xline mid out vdd_line vss coarse_line" in lines
    assert "XCw mid vss cparasitic c=1f" in lines


def test_split_core_rejects_a_missing_supply_source():
    with pytest.raises(PowerError, match="no supply source"):
        power.split_core(CORE, {"receivers": ["xrx"]})
    with pytest.raises(PowerError, match="no instance"):
        power.split_core(CORE, dict(BLOCKS, detectors=["xpd"]))
    with pytest.raises(PowerError):
        power.split_core(CORE.replace(".ends dll_core", ""), BLOCKS)
    with pytest.raises(PowerError):
        power.split_core(CORE.replace("dll_core", "other_core"), BLOCKS)


def test_split_core_of_the_project():
    text = power.split_core((spice.ROOT / "blocks" / "dll_core.spice").read_text())
    body = [line.split() for line in text.splitlines()[2:-1]]
    assert not any("vdd" in tokens for tokens in body)
    for name in power.BLOCKS:
        assert any(f"vdd_{name}" in tokens for tokens in body), name
    assert power.split_instance().endswith(" ".join(f"vdd_{name}" for name in power.BLOCKS) + " 0 dll_core_split")


def test_cells_in_lock():
    # phase code 8c + f: cells 1 to c + 3, and the whole line once the upper tap is 14 or above
    assert power.cells_in_lock(4, 2) == 7
    assert power.cells_in_lock(4, 0) == 7
    assert power.cells_in_lock(3, 8) == 7
    assert power.cells_in_lock(0, 0) == 3
    assert power.cells_in_lock(15, 8) == 16


# Standby

def test_check_decided_both_ways_and_metastable():
    decided = {}
    for k, (q, q_b) in enumerate(power.sampler_nodes()):
        decided[q], decided[q_b] = (0.0, 1.2) if k % 2 else (1.2, 0.0)
    power.check_decided(decided, 1.2)
    stuck = dict(decided)
    q, q_b = power.sampler_nodes()[3]
    stuck[q], stuck[q_b] = 0.58, 0.58
    with pytest.raises(PowerError, match="not decided"):
        power.check_decided(stuck, 1.2)
    missing = dict(decided)
    del missing[q_b]
    with pytest.raises(PowerError):
        power.check_decided(missing, 1.2)


# Activity files

VCD = """$version test $end
$timescale 1fs $end
 $scope module loop_tb $end
  $var real 64 ! period $end
  $var wire 1 " ck_pin $end
  $scope module dut $end
   $var wire 1 # ck $end
   $var wire 2 $ band [1:0] $end
   $var wire 1 # ck_alias $end
   $scope module code $end
    $var wire 3 % position [2:0] $end
   $upscope $end
  $upscope $end
 $upscope $end
$enddefinitions $end
#100
r1.5 !
0"
0#
b00 $
b000 %
#200
1#
b10 $
b101 %
#300
0#
"""


def test_dut_activity_keeps_the_scope_flattened():
    text = power.dut_activity(VCD)
    assert "$var wire 1 # ck $end" in text
    assert "$var wire 1 # ck_alias $end" in text
    assert "$var wire 3 % code.position [2:0] $end" in text
    assert "period" not in text and "ck_pin" not in text and "r1.5" not in text
    assert text.count("#") - text.count("$var wire 1 #") >= 3


@pytest.mark.parametrize("text", [
    "",
    VCD.replace("$enddefinitions $end", ""),
    VCD.replace("b10 $", "q10 $"),
    VCD.replace("#200", "#2x0"),
    VCD.replace("$scope module dut $end", "$scope module other $end"),
    VCD.replace(" $upscope $end\n$enddefinitions", "$enddefinitions"),
])
def test_dut_activity_rejects_garbled_files(text):
    with pytest.raises(PowerError):
        power.dut_activity(text)


NETLIST = """module dll_ctrl (ck, band);
 input ck;
 output [1:0] band;
 sg13g2_dfrbpq_1 \\code.position[2]$_DFF_PN0_  (.RESET_B(net1),
    .D(_0001_),
    .Q(\\code.position[2] ),
    .CLK(ck));
 sg13g2_dfrbpq_1 \\other.reg$_DFFE_PN0P_  (.D(x), .Q(y), .CLK(ck));
endmodule
"""


def test_pin_activity_maps_ports_and_flops():
    text, matched, flops = power.pin_activity(power.dut_activity(VCD), NETLIST)
    assert (matched, flops) == (1, 2)
    lines = text.splitlines()
    assert "$scope module code.position[2]$_DFF_PN0_ $end" in lines
    codes = {line.split()[4]: line.split()[3] for line in lines if line.startswith("$var")}
    assert set(codes) == {"ck", "band[0]", "band[1]", "Q"}
    body = lines[lines.index("$enddefinitions $end") + 1:]
    # band goes 00 then 10; position bit 2 goes 0 then 1 (101)
    at_200 = body[body.index("#200") + 1:body.index("#300")]
    assert f"0{codes['band[0]']}" in at_200 and f"1{codes['band[1]']}" in at_200
    assert f"1{codes['Q']}" in at_200


def test_pin_activity_rejects_missing_port_or_flops():
    with pytest.raises(PowerError):
        power.pin_activity(power.dut_activity(VCD), NETLIST.replace("input ck;", "input ck;\n input standby;"))
    with pytest.raises(PowerError):
        power.pin_activity(power.dut_activity(VCD), "module dll_ctrl (ck);\n input ck;\nendmodule\n")


# OpenSTA report

REPORT = """Group                  Internal  Switching    Leakage      Total
Sequential             1.0e-04   2.0e-05   1.0e-08   1.2e-04  40.0%
--------------------------------------------------------------------
Total                  2.0e-04   1.0e-04   1.0e-08   3.0001e-04 100.0%
                         66.7%     33.3%      0.0%
"""


def test_sta_power_total():
    assert power.sta_power(REPORT) == pytest.approx((2e-4, 1e-4, 1e-8, 3.0001e-4))


@pytest.mark.parametrize("text", ["", REPORT + REPORT, REPORT.replace("3.0001e-04", "nan"),
                                  REPORT.replace("3.0001e-04", "-3e-04")])
def test_sta_power_rejects_missing_or_garbled(text):
    with pytest.raises(PowerError):
        power.sta_power(text)


def test_standby_sdc_stops_the_clocks():
    sdc = "create_clock -name ck -period 1.6670 [get_ports {ck}]\nset_input_delay 0.1 -clock ck [all_inputs]\n"
    out = power.standby_sdc(sdc)
    assert "-period 1e9 " in out and "1.6670" not in out and "set_input_delay 0.1" in out
    with pytest.raises(PowerError):
        power.standby_sdc("set_input_delay 0.1 [all_inputs]\n")
