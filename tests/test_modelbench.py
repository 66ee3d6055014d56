import json
import math

import numpy as np
import pytest

from daulux import modelbench, records

NETLIST = """\
.subckt acg inp inn outp outn sgp sgn vbg vdd vss
X1 outp g1p inp vss sg13_lv_nmos w=5u l=0.13u
X2 inp g1p outp vss sg13_lv_nmos w=5u l=0.13u
X3 outn g1n inn vss sg13_lv_nmos w=5u l=0.13u
X4 vdd outp vss rppd w=1u l=7.7u
X5 outp vdd vss rppd w=1u l=7.7u
X6 vdd outn vss rppd w=1u l=7.7u
.ends acg
.subckt dc_cancel senp senn sgp sgn range vbn vbp vdd vss
XSP dsp vg vdd vdd sg13_lv_pmos w=96u l=0.5u ng=24
.ends dc_cancel
"""


def test_perturb_mos_moves_one_half_and_sums_its_area():
    text, area, device = modelbench.perturb(NETLIST, "m1", "acg", "mos", ("outp", "g1p", "inp"))
    assert device == "nmos"
    assert area == pytest.approx(2 * 5e-6 * 0.13e-6)
    assert "X1 outp g1p__mm_m1 inp" in text and "X2 inp g1p__mm_m1 outp" in text
    assert "X3 outn g1n inn" in text
    # the source sits inside the cell, before its .ends
    lines = text.splitlines()
    assert lines.index("vmm_m1 g1p__mm_m1 g1p dc {mm_m1}") < lines.index(".ends acg")


def test_perturb_resistor_scales_length_of_its_half_only():
    text, area, device = modelbench.perturb(NETLIST, "rd", "acg", "res", ("vdd", "outp"))
    assert device == "res"
    assert area == pytest.approx(2 * 1e-6 * 7.7e-6)
    assert text.count("*(1+mm_rd)}") == 2
    assert "X6 vdd outn vss rppd w=1u l=7.7u" in text


def test_perturb_pmos_and_missing_device():
    assert modelbench.perturb(NETLIST, "s", "dc_cancel", "mos", ("dsp", "vg", "vdd"))[2] == "pmos"
    with pytest.raises(modelbench.ModelError):
        modelbench.perturb(NETLIST, "x", "acg", "mos", ("outp", "nope", "inp"))
    with pytest.raises(modelbench.ModelError):
        modelbench.perturb(NETLIST, "x", "tia_core", "res", ("vdd", "an"))


def test_sigma_of_pairs():
    # 3.9 mV um over sqrt(100 um2) a device, sqrt(2) for the pair, in units of 1 mV
    assert modelbench.sigma_of("nmos", 100e-12) == pytest.approx(np.sqrt(2) * 0.39)
    assert modelbench.sigma_of("pmos", 100e-12) == pytest.approx(np.sqrt(2) * 0.22)
    # 1.5 % um over 10 um: 0.15 % a bar, in units of 1 %
    assert modelbench.sigma_of("res", 100e-12) == pytest.approx(np.sqrt(2) * 0.15)


def test_read_table_complex(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" frequency h h\n 1e6 1.0 -0.5\n 1e7 0.5 0.25\n")
    f, (h,) = modelbench.read_table(path)
    assert list(f) == [1e6, 1e7]
    assert h[0] == 1.0 - 0.5j and h[1] == 0.5 + 0.25j


@pytest.mark.parametrize("text", ["", " frequency h h\n", " frequency h h\n 1e6 1 nan\n 1e7 1 0\n",
                                  " frequency h\n 1e6 1\n 1e7 2\n", "garbled\n 1 2 x\n 3 4 5\n"])
def test_read_table_refuses_garbled(tmp_path, text):
    path = tmp_path / "t.txt"
    path.write_text(text)
    with pytest.raises(modelbench.ModelError):
        modelbench.read_table(path)


def test_read_table_missing(tmp_path):
    with pytest.raises(modelbench.ModelError):
        modelbench.read_table(tmp_path / "none.txt")


RAW = """\
Title: t
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 6
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tinoise_spectrum\tvoltage-density
\t2\tonoise_n.xacg.x1.nsg13_lv_nmos\tvoltage-density
\t3\tonoise_n.xacg.x1.nsg13_lv_nmos_idid\tvoltage-density
\t4\tonoise_n.xcore.x2.nr1_body thermal noise\tvoltage-density
\t5\tonoise_spectrum\tvoltage-density
Values:
 0\t1e6
\t1
\t99
\t3
\t4
\t5
 1\t1e7
\t1
\t99
\t6
\t8
\t10
"""


def test_noise_by_block(tmp_path):
    path = tmp_path / "n.raw"
    path.write_text(RAW)
    f, names, table = modelbench.read_noise(path)
    assert list(f) == [1e6, 1e7]
    # the device's own (wrong) total is left out, its source counts; squares of densities
    assert list(modelbench.block_noise(names, table, {"xacg"})) == [9, 36]
    assert list(modelbench.block_noise(names, table, {"xcore"})) == [16, 64]
    assert list(modelbench.block_noise(names, table, {"xbuf"})) == [0, 0]


def test_noise_garbled(tmp_path):
    path = tmp_path / "n.raw"
    path.write_text(RAW.replace("No. Points: 2", "No. Points: 3"))
    with pytest.raises(modelbench.ModelError):
        modelbench.read_noise(path)
    path.write_text(RAW.replace("\t8\n", "\tnan\n"))
    with pytest.raises(modelbench.ModelError):
        modelbench.read_noise(path)


def test_chain_means(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("mean_fast_mv = 6.5\nother = 1\nmean_slow_mv = -4.25\n")
    assert records.chain_means(log) == {"fast": 6.5, "slow": -4.25}
    log.write_text("mean_fast_mv = 6.5\n")
    with pytest.raises(records.RecordError):
        records.chain_means(log)


PARAMS = {"zt0": 1450.0, "zt_ref": 1450.0, "f0": 1.6e9, "q": 1.2, "f_hp": 88e3, "l0": 13.8,
          "gain": 0.95, "vlim": 0.196, "i_rms": 9.5e-7, "offset_2sigma": 3e-3}


def write_params(spec, fast):
    folder = spec / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "model_params.json").write_text(json.dumps({"fast": fast, "slow": PARAMS}))


@pytest.mark.parametrize("l0", [None, "13.8", math.nan, True])
def test_records_refuse_a_missing_or_garbled_loop_gain(tmp_path, l0):
    fast = {key: value for key, value in PARAMS.items() if key != "l0"}
    if l0 is not None:
        fast["l0"] = l0
    write_params(tmp_path, fast)
    with pytest.raises(records.RecordError, match="fast has no number for l0"):
        records.corner_rows(tmp_path, "tt")


def test_model_prbs7_mean_sits_on_the_floor():
    # no limiting to speak of (vlim 100 V), a loop slow against the pattern: the chain bench's
    # pattern starts settled at 100 uA, whose floor is zt0 100 uA / (1 + L0); the period's
    # average, 200 uA x 64/127, is 0.79 uA more, which the frozen loop leaves whole
    p = dict(PARAMS, l0=9.0, f_hp=1e3, vlim=100.0, gain=1.0)
    _, mean = records.model_prbs7(p, 2.5e9)
    expected = 1450.0 * (100e-6 / 10 + (200e-6 * 64 / 127 - 100e-6))
    assert mean == pytest.approx(expected, rel=2e-3)
    # the old high-pass (L0 = inf) keeps only the 0.79 uA
    _, no_floor = records.model_prbs7(dict(p, l0=math.inf), 2.5e9)
    assert no_floor == pytest.approx(1450.0 * (200e-6 * 64 / 127 - 100e-6), rel=2e-3)
