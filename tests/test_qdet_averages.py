from farq.benches import qdet


def by_name(name):
    return next(case for case in qdet.cases() if case[0] == name)


def test_each_case_sets_its_own_clocks_selection_and_chop(corner):
    runs = [(by_name("ck90_88_second"), 1), (by_name("duty_ck0_49"), 0)]
    lines = qdet.averages_deck(runs).splitlines()
    transients = [k for k, line in enumerate(lines) if line.startswith("tran ")]
    assert len(transients) == 2

    first = lines[transients[0] - 8:transients[0]]
    delay = 100e-12 + 88 / 360 * qdet.PERIOD
    assert f"alter @vck90[pulse] = [ 0 1.800 {delay:.5g} 4e-11 4e-11 2.1e-10 5e-10 ]" in first
    assert first[-4:] == ["alter vsel0 dc = 0.000", "alter vsel1 dc = 1.800", "alter vsel2 dc = 1.800",
                          "alter vchop dc = 1.800"]
    second = lines[transients[1] - 8:transients[1]]
    assert "alter @vck0[pulse] = [ 0 1.800 1e-10 4e-11 4e-11 2.05e-10 5e-10 ]" in second
    assert second[-1] == "alter vchop dc = 0.000"
    assert 'echo "duty_ck0_49_chop0_half = $&half"' in lines
    assert lines.count("destroy all") == 2


def test_inputs_follow_the_selection_and_chop():
    skew, duty = by_name("ck90_92_first"), by_name("duty_ck90_51")
    values = {f"{case[0]}_chop{chop}_{key}": value for case in (skew, duty) for chop in (0, 1)
              for key, value in (("gp", 0.45), ("gq", 0.44), ("clock0", 0.9), ("clock90", 0.92), ("half", 0.899))}
    assert qdet.inputs(skew, 1, values) == (0.45, 0.44)
    assert qdet.inputs(duty, 0, values) == (0.92, 0.899)
    assert qdet.inputs(duty, 1, values) == (0.899, 0.92)


def test_every_value_of_every_case_is_expected(corner, monkeypatch):
    runs = [(by_name("ck90_88_first"), 0), (by_name("duty_ck0_51"), 0)]
    asked = []

    def recorded(name, text, expect, cwd=None):
        asked.extend(expect)
        return dict.fromkeys(expect, 0.5)
    monkeypatch.setattr(qdet.spice, "run", recorded)
    averages = qdet.run_averages("qdet_averages_chop0", runs)
    assert len(asked) == 10 and "duty_ck0_51_chop0_half" in asked and "ck90_88_first_chop0_gq" in asked
    assert set(averages) == {("ck90_88_first", 0), ("duty_ck0_51", 0)}
