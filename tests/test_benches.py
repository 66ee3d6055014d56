import pathlib
import re
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
FIGURES = {
    "ac": {"zt_fast_dbohm", "bw_fast_ghz", "peaking_fast_db", "zt_slow_dbohm", "bw_slow_ghz", "peaking_slow_db"},
    "noise": {"in_avg_pa"},
    "psrr": {"gain_max", "gain_max_freq_mhz", "gain_lit", "gain_fast", "gain_slow", "gain_fast_lit", "gain_slow_lit"},
    "offset": {"vos_mv", "vos_fast_mv", "vos_slow_mv"},
    "power": {"power_mw"},
    "startup": set(),
    "eye": {"tail_vds_min_mv"},
    "chain": {"mean_fast_mv", "mean_slow_mv"},
    "overload": {"mean_fast_mv", "mean_slow_mv", "vin_shift_mv", "m1_min_ua"} | {
        f"{figure}_{name}_{unit}" for name in ("fast", "slow")
        for figure, unit in (("vin_dark", "mv"), ("vin_min", "mv"), ("vin_max", "mv"),
                             ("vin_shift", "mv"), ("xcm_dark", "mv"), ("xcm", "mv"),
                             ("xcm_shift", "mv"), ("m1_min", "ua"), ("idd", "ma"))},
    "startup_bright": {"vin_peak_fast_mv", "vin_peak_slow_mv"},
    "transition": set(),
    "idle": {"ix_ua", "idump_ua", "mode_ua", "vx_mv", "vagc_mv", "c_extra_ff"},
    "acg_input": {"rd_ohm", "ird_ua", "gin_ms", "f1_ghz", "gmb_rb_30m"},
}


def text(name):
    deck = (BENCHES / f"{name}.sp").read_text()
    return re.sub(r"(?m)^\.include (\S+\.inc)$", lambda match: (BENCHES / match[1]).read_text(), deck)


@pytest.mark.parametrize("name", FIGURES)
def test_deck_prints_its_figures_once(name):
    # a print into a file (transition's timeline) is data for the post, not a figure
    printed = [line for line in re.findall(r"(?m)^print (.+)$", text(name)) if ">" not in line]
    names = [word for line in printed for word in line.split()]
    assert sorted(names) == sorted(FIGURES[name])


@pytest.mark.parametrize("name", FIGURES)
def test_deck_keeps_every_measure_quiet(name):
    for line in re.findall(r"(?m)^meas .*$", text(name)):
        assert line.endswith("> /dev/null"), line


@pytest.mark.parametrize("name", FIGURES)
def test_deck_shares_the_world(name):
    deck = (BENCHES / f"{name}.sp").read_text()
    lines = deck.splitlines()
    assert lines[0] and lines[0][0] not in ".*"
    assert ".include world.inc" in lines and ".include ../design/daulux.sp" in lines
    assert "xdut IN IDUM OUTP OUTN RANGE IBIAS VDD 0 daulux" in lines
    assert not re.search(r"(?im)^\s*(\.temp|\.lib|\.option)\b", deck)
    # the deck's own parameters come after the world's defaults
    assert all(lines.index(line) > lines.index(".include world.inc") for line in lines if line.startswith(".param") and "vdd" not in line)


def test_stab_acg_reads_no_device_probe():
    # extracted devices are renumbered: node voltages and source currents only (R10)
    config = tomllib.loads((ROOT / "signoff" / "daulux.toml").read_text())
    bench = next(bench for bench in config["bench"] if bench["name"] == "stab_acg")
    decks = re.findall(r"benches/\S+\.sp", bench["command"])
    assert decks == ["benches/stab_acg.sp", "benches/acg_input.sp"]
    assert "@" not in bench["command"]
    for deck in decks:
        code = [line for line in (ROOT / deck).read_text().splitlines()[1:] if not line.startswith("*")]
        assert code and not any("@" in line for line in code), deck
