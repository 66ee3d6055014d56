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
