"""The powerup deck's own measures, run in ngspice on made-up waveforms."""
import shutil
import subprocess

import pytest

import run
from measure.spicelog import SpiceRunError, check_log

VDD = 1.2
STOP = run.PU_T0 + 3 * run.PERIOD

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")


def src(node, points):
    return f"v{node.replace('.', '_')} {node} 0 {run.pwl(points)}"


def made_up(wlen_peak=0.0, drop=None, wrong_row=None, wrong_bit=None, reg_set=None):
    """Sources named as the macro's nets: a correct power-up, with WLEN pulsed to `wlen_peak`
    in the quiet window; `drop` leaves one net out; the read opens `wrong_row` in place of
    word 5, Q bit `wrong_bit` reads inverted, register output `reg_set` sits high."""
    t0, per = run.PU_T0, run.PERIOD
    lines = [f"vvddb vddb 0 {VDD}", src("clk", run.clock_wave(3, VDD, t0))]
    for r in range(run.ROWS):
        pts = [(0, 0)]
        read_row = run.PU_WORD if wrong_row is None else wrong_row
        if r == run.PU_WORD:   # the write
            pts += [(t0 + 0.5e-9, 0), (t0 + 0.6e-9, VDD), (t0 + 2e-9, VDD), (t0 + 2.1e-9, 0)]
        if r == read_row:
            pts += [(t0 + per + 0.5e-9, 0), (t0 + per + 0.6e-9, VDD),
                    (t0 + per + 2e-9, VDD), (t0 + per + 2.1e-9, 0)]
        lines.append(src(f"xmac.wl{r}", pts))
    quiet = [(0, 0), (300e-9, 0), (300.1e-9, wlen_peak), (301e-9, wlen_peak), (301.1e-9, 0)]
    lines.append(src("xmac.wlen", quiet))
    for n in ("rwl", "wpulse", "sae", "pre_b"):
        lines.append(src(f"xmac.{n}", [(0, 0)]))
    for n in run.PU_REGS:
        lines.append(src(f"xmac.{n}", [(0, VDD if n == reg_set else 0)]))
    for c in range(run.COLS):
        b = ((run.PATTERN >> c) & 1) ^ (c == wrong_bit)
        lines.append(src(f"q{c}", [(0, 0), (t0 + per + 3e-9, 0), (t0 + per + 3.1e-9, VDD * b)]))
    lines = [x for x in lines if not (drop and f" {drop} " in x)]
    saves = ["v(vddb)", "v(clk)"] + [f"v(q{c})" for c in range(run.COLS)]
    saves += [f"v(xmac.{n})" for n in run.PU_QUIET + run.PU_REGS
              if not (drop and drop == f"xmac.{n}")]
    ctl = [".control", "save " + " ".join(saves), f"tran 1n {STOP:.4e}"]
    ctl += run.powerup_measures(run.PU_OPS) + [".endc", ".end", ""]
    return "\n".join(["made-up power-up"] + lines + ctl)


def figures(tmp_path, deck):
    sp, log = tmp_path / "pu.sp", tmp_path / "pu.log"
    sp.write_text(deck)
    with open(log, "w") as fh:
        rc = subprocess.run(["ngspice", "-b", str(sp)], cwd=tmp_path, stdout=fh,
                            stderr=subprocess.STDOUT, check=False).returncode
    check_log(log, rc)
    return {k: run.log_value(log, k)
            for k in ("stuck_high", "quiet_max_v", "regs_set", "wl_errors", "bit_errors",
                      "errors")}


def test_clean_power_up(tmp_path):
    f = figures(tmp_path, made_up())
    assert f == {"stuck_high": 0, "quiet_max_v": 0, "regs_set": 0, "wl_errors": 0,
                 "bit_errors": 0, "errors": 0}


def test_register_set_is_printed_not_an_error(tmp_path):
    f = figures(tmp_path, made_up(reg_set="ceq"))
    assert (f["regs_set"], f["stuck_high"], f["errors"]) == (1, 0, 0)


def test_wlen_high_while_quiet_is_counted(tmp_path):
    f = figures(tmp_path, made_up(wlen_peak=0.8))
    assert f["stuck_high"] == 1 and f["errors"] == 1
    assert f["quiet_max_v"] == pytest.approx(0.8, abs=1e-6)
    # below VDD / 2: printed, not counted
    f = figures(tmp_path, made_up(wlen_peak=0.5))
    assert f["stuck_high"] == 0 and f["quiet_max_v"] == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("bit", [0, 1])   # PATTERN has a 1 at bit 0, a 0 at bit 1
def test_wrong_bit_is_counted(tmp_path, bit):
    f = figures(tmp_path, made_up(wrong_bit=bit))
    assert (f["bit_errors"], f["wl_errors"], f["errors"]) == (1, 0, 1)


def test_wrong_row_is_counted_once(tmp_path):
    # row 6 opens and row 5 does not: one wrong cycle
    f = figures(tmp_path, made_up(wrong_row=6))
    assert (f["wl_errors"], f["errors"]) == (1, 1)


def test_missing_net_fails(tmp_path):
    with pytest.raises((SpiceRunError, run.BenchError)):
        figures(tmp_path, made_up(drop="xmac.pre_b"))


def test_deck_sets_the_charge_floor(monkeypatch):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(key, "/nokit/" + key.lower())
    deck = run.powerup_deck(VDD)
    assert f".option chgtol={run.PU_CHGTOL:.0e}" in deck
    assert run.PU_CHGTOL <= 1e-16      # 1e-15 stopped the extracted array's ramp
    assert "pwl(0 0 2.000e-07 {vdd})" in deck
