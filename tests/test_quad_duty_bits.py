import numpy as np
import pytest

from farq import trimrule
from farq.benches import quad

OUTPUTS = 4


@pytest.fixture(autouse=True)
def foreground(monkeypatch):
    monkeypatch.setattr(quad.spice, "NICE", 0)


def runs(duty_weights, rise_weights=None, duty0=0.48, rise0=100e-12):
    """Runs at mid code and at each single-bit code, from chosen weights (one per bit, same for each output)."""
    rise_weights = rise_weights if rise_weights is not None else [0.0] * trimrule.BITS
    mid = {"rise": [rise0] * OUTPUTS, "duty_frac": [duty0] * OUTPUTS}
    flipped = []
    for index in range(trimrule.BITS):
        move = quad.bit(trimrule.MID ^ (1 << index), index) - quad.bit(trimrule.MID, index)
        flipped.append({"rise": [rise0 + move * rise_weights[index]] * OUTPUTS,
                        "duty_frac": [duty0 + move * duty_weights[index]] * OUTPUTS})
    return mid, flipped


def test_binary_bank_gives_its_own_weights_and_equal_steps():
    unit = 0.005
    rise, duty = quad.bit_weights(*runs([unit * (1 << i) for i in range(trimrule.BITS)],
                                        [0.1e-12 * (1 << i) for i in range(trimrule.BITS)]))
    assert duty[:, 0] == pytest.approx([0.005, 0.01, 0.02, 0.04, 0.08])
    assert rise[4, 2] == pytest.approx(1.6e-12)
    assert quad.binary_weights(duty) == pytest.approx(duty)
    steps = quad.bank_steps(duty)
    assert steps.shape == (trimrule.CODES - 1, OUTPUTS)
    assert steps == pytest.approx(np.full(steps.shape, unit))


def test_bit_measured_by_clearing_keeps_its_sign():
    # mid code holds bit 4 set, so its run at code 0 reads the duty lower
    mid, flipped = runs([0.005, 0.01, 0.02, 0.04, 0.08])
    assert flipped[4]["duty_frac"][0] == pytest.approx(0.40)
    _, duty = quad.bit_weights(mid, flipped)
    assert duty[4] == pytest.approx([0.08] * OUTPUTS)


def test_falling_bank_has_negative_weights_and_steps():
    _, duty = quad.bit_weights(*runs([-0.005 * (1 << i) for i in range(trimrule.BITS)]))
    assert duty[:, 1] == pytest.approx([-0.005, -0.01, -0.02, -0.04, -0.08])
    assert quad.bank_steps(duty).max() == pytest.approx(-0.005)


def test_ratio_to_binary_comes_from_the_probe_bit():
    # the probe code 24 flips bit 3 alone, so the bench's binary weights scale bit 3's
    _, duty = quad.bit_weights(*runs([0.006, 0.01, 0.02, 0.04, 0.09]))
    binary = quad.binary_weights(duty)
    assert binary[:, 0] == pytest.approx([0.005, 0.01, 0.02, 0.04, 0.08])
    assert (duty / binary)[:, 3] == pytest.approx([1.2, 1.0, 1.0, 1.0, 1.125])


def test_short_top_bit_breaks_the_bank_at_its_middle():
    # bit 4 short of the four lower bits by more than bit 0
    weights = [0.005, 0.01, 0.02, 0.04, 0.068]
    _, duty = quad.bit_weights(*runs(weights))
    steps = quad.bank_steps(duty)
    assert steps.min() == pytest.approx(-0.007)
    assert int(np.argmin(steps[:, 0])) == 15
    assert steps.max() == pytest.approx(0.005)


def fake_measure(weights, below=None):
    """measure_segments in place of ngspice: each plan's duty codes read through the given weights."""
    def measure(tag, plan):
        codes = plan[0][2]
        moves = quad.bit_moves(codes[0])
        duty = 0.48 + float(moves @ np.array(weights))
        if below is not None and codes[0] == trimrule.MID - 1:
            duty = 0.48 - below
        return [{"name": plan[0][0], "rise": [100e-12, 225e-12, 350e-12, 475e-12], "duty_frac": [duty] * OUTPUTS,
                 "sel": plan[0][3], "chop": plan[0][4], "half0": 0.9, "ripple": {"rp": 0.3, "rq": 0.01}}]
    return measure


def figures(text):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in text.splitlines() if "=" in line)}


def test_duty_bit_mode_prints_weights_steps_and_monotonic(monkeypatch, capsys):
    monkeypatch.setattr(quad, "measure_segments", fake_measure([0.005, 0.01, 0.021, 0.04, 0.077]))
    quad.duty_bits(2)
    values = figures(capsys.readouterr().out)
    assert values["duty_bit2_ck180_pct"] == pytest.approx(2.1)
    assert values["duty_bit4_ck0_ratio"] == pytest.approx(0.9625)
    assert values["least_duty_step_pct"] == pytest.approx(0.1)
    assert values["largest_duty_step_pct"] == pytest.approx(0.6)
    assert values["middle_step_ck90_pct"] == pytest.approx(0.1)
    assert values["middle_step_ck90_predicted_pct"] == pytest.approx(0.1)
    assert values["duty_bank_monotonic"] == 1


def test_duty_bit_mode_catches_a_middle_step_that_superposition_misses(monkeypatch, capsys):
    monkeypatch.setattr(quad, "measure_segments", fake_measure([0.005, 0.01, 0.021, 0.04, 0.077], below=-0.002))
    quad.duty_bits(2)
    values = figures(capsys.readouterr().out)
    assert values["least_duty_step_pct"] == pytest.approx(0.1)
    assert values["least_middle_step_pct"] == pytest.approx(-0.2)
    assert values["duty_bank_monotonic"] == 0


def test_duty_bit_mode_catches_a_broken_bank(monkeypatch, capsys):
    monkeypatch.setattr(quad, "measure_segments", fake_measure([0.005, 0.01, 0.02, 0.04, 0.068]))
    quad.duty_bits(2)
    values = figures(capsys.readouterr().out)
    assert values["least_duty_step_pct"] == pytest.approx(-0.7)
    assert values["duty_bank_monotonic"] == 0


def test_duty_bit_mode_fails_when_the_codes_do_not_reach_the_bank(monkeypatch):
    monkeypatch.setattr(quad, "measure_segments", fake_measure([0.0] * trimrule.BITS))
    with pytest.raises(quad.spice.SimError, match="probe code"):
        quad.duty_bits(2)


def test_garbled_trace_fails(tmp_path):
    trace = tmp_path / "quad_duty_mid.txt"
    names = ["time"] + [f"v({name})" for name in quad.PHASES] + [f"v(xqdet.{key})" for key in
                                                                ("gp", "gq", "half", "rp", "rq")]
    time = np.arange(0, quad.START + quad.SEGMENT, quad.STEP)
    flat = np.column_stack([time] + [np.full(time.size, 0.9)] * (len(names) - 1))
    trace.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.6g}" for v in row) for row in flat))
    plan = quad.duty_bit_plans()[0][1]
    with pytest.raises(quad.clockmeas.ClockError):
        quad.analyse(trace, plan)
    trace.write_text(" ".join(names) + "\n1e-12 0.1 0.2\n")
    with pytest.raises(quad.edges.TraceError):
        quad.analyse(trace, plan)


def test_sweep_reads_every_code_once():
    codes = [code for _, code in quad.duty_bit_codes(sweep=True)]
    assert sorted(codes) == list(range(trimrule.CODES))
    assert [name for name, _ in quad.duty_bit_codes()] == ["mid", "bit0", "bit1", "bit2", "bit3", "bit4", "below"]


def test_sweep_catches_a_step_that_superposition_misses(monkeypatch, capsys):
    weights = [0.005, 0.01, 0.021, 0.04, 0.077]
    measure = fake_measure(weights)

    def dented(tag, plan):
        runs = measure(tag, plan)
        if plan[0][2][0] == 9:
            runs[0]["duty_frac"] = [0.48 - 0.032 - 0.0075] * OUTPUTS
        return runs
    monkeypatch.setattr(quad, "measure_segments", dented)
    quad.duty_bits(2, sweep=True)
    values = figures(capsys.readouterr().out)
    assert values["least_duty_step_pct"] == pytest.approx(0.1)
    assert values["swept_least_step_pct"] == pytest.approx(-0.25)
    assert values["superposition_error_pct"] == pytest.approx(0.75)
    assert values["duty_bank_monotonic"] == 0
