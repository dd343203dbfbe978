import re
from types import SimpleNamespace

import numpy as np
import pytest

from benches import clock_path, ngspice, quad_skew
from benches.dev import clock_dev

STEP = 1e-12


def square(time, period, high, delay=0.0, edge=10e-12):
    """Trapezoid clock with the given high time, 0 to 1 V."""
    phase = np.mod(time - delay, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - high) / edge, 0, 1)
    return rise - fall


def test_duty_error_known_answer():
    time = np.arange(0, 20e-9, STEP)
    wave = square(time, 2.5e-9, 1.25e-9 + 6e-12)
    error = clock_dev.duty_error(time, wave, 0.5, 2e-9, 18e-9, 2.5e-9)
    assert error == pytest.approx(6e-12, abs=0.2e-12)


def test_duty_error_sign_follows_short_high_time():
    time = np.arange(0, 20e-9, STEP)
    wave = square(time, 2.5e-9, 1.25e-9 - 9e-12)
    assert clock_dev.duty_error(time, wave, 0.5, 2e-9, 18e-9, 2.5e-9) == pytest.approx(-9e-12, abs=0.2e-12)


def test_pair_skew_picks_larger_of_rise_and_fall_offsets():
    time = np.arange(0, 20e-9, STEP)
    true = square(time, 2.5e-9, 1.25e-9)
    # complement late by 3 ps on its falling edge and early by 1 ps on its rising edge
    comp = 1 - square(time, 2.5e-9, 1.25e-9 - 4e-12, delay=3e-12)
    skew = clock_dev.pair_skew(time, true, comp, 0.5, 2e-9, 18e-9)
    assert abs(skew) == pytest.approx(3e-12, abs=0.2e-12)


def test_pair_skew_worst_in_either_order():
    time = np.arange(0, 20e-9, STEP)
    true = square(time, 2.5e-9, 1.25e-9)
    # offsets of 5 ps on the falling and 2 ps on the rising edge, then -2 ps and 4 ps
    fall_worst = 1 - square(time, 2.5e-9, 1.25e-9 - 3e-12, delay=5e-12)
    rise_worst = 1 - square(time, 2.5e-9, 1.25e-9 + 6e-12, delay=-2e-12)
    assert abs(clock_dev.pair_skew(time, true, fall_worst, 0.5, 2e-9, 18e-9)) == pytest.approx(5e-12, abs=0.3e-12)
    assert abs(clock_dev.pair_skew(time, true, rise_worst, 0.5, 2e-9, 18e-9)) == pytest.approx(4e-12, abs=0.3e-12)


def quadrature(time, offsets):
    return [square(time, 5e-9, 2.5e-9, delay=k * 1.25e-9 + offsets[k]) for k in range(4)]


def test_quad_spacings_known_answer():
    time = np.arange(0, 30e-9, STEP)
    phases = quadrature(time, [0, 4e-12, 0, 0])
    spacings = clock_dev.quad_spacings(time, phases, 0.5, 5e-9, 25e-9, 1.25e-9)
    assert spacings[0] == pytest.approx(4e-12, abs=0.2e-12)
    assert spacings[1] == pytest.approx(-4e-12, abs=0.2e-12)
    assert spacings[2] == pytest.approx(0, abs=0.2e-12)


def test_spacings_once_known_answer():
    time = np.arange(0, 12e-9, STEP)
    phases = quadrature(time, [0, 0, -7e-12, 0])
    spacings = quad_skew.spacings_once(time, phases, 0.5)
    assert spacings[1] == pytest.approx(-7e-12, abs=0.2e-12)
    assert spacings[2] == pytest.approx(7e-12, abs=0.2e-12)


def test_spacings_once_closes_the_chain_a_period_later():
    time = np.arange(0, 10e-9, STEP)
    # phase 180 leads after START, so the 90-180 spacing is the one closed on the period
    offsets = [2e-12, -3e-12, 5e-12, 1e-12]
    first = quad_skew.START - 2.4e-9
    phases = [square(time, 5e-9, 2.5e-9, delay=first + k * 1.25e-9 + offsets[k]) for k in range(4)]
    spacings = quad_skew.spacings_once(time, phases, 0.5)
    expected = [offsets[(k + 1) % 4] - offsets[k] for k in range(4)]
    assert spacings == pytest.approx(expected, abs=0.2e-12)


def test_spacings_once_fails_on_swapped_phases():
    time = np.arange(0, 10e-9, STEP)
    phases = quadrature(time, [0, 0, 0, 0])
    phases[1], phases[3] = phases[3], phases[1]
    with pytest.raises(ngspice.SimulationError):
        quad_skew.spacings_once(time, phases, 0.5)


def test_spacings_once_fails_without_edges():
    time = np.arange(0, 12e-9, STEP)
    phases = quadrature(time, [0, 0, 0, 0])
    phases[3] = np.zeros_like(time)
    with pytest.raises(ngspice.SimulationError):
        quad_skew.spacings_once(time, phases, 0.5)


def test_skew_3sigma_takes_worst_spacing_with_mean():
    samples = np.array([[1e-12, 0, 0, 0], [3e-12, 0, 0, 0], [2e-12, 0, 0, 0]])
    # mean 2 ps, sample sigma 1 ps
    assert quad_skew.skew_3sigma(samples) == pytest.approx(5e-12)
    swapped = samples[:, ::-1]
    assert quad_skew.skew_3sigma(swapped) == pytest.approx(5e-12)


def test_skew_3sigma_negative_mean_counts():
    samples = np.array([[0, -4e-12, 0, 0], [0, -4e-12, 0, 0], [0, -4e-12, 0, 0]])
    assert quad_skew.skew_3sigma(samples) == pytest.approx(4e-12)


def test_mismatched_copy_shifts_every_device():
    text = ".subckt quad_divider a b\nNm1 x a 0 0 nmos_lvt l=20n nfin=4 ; four\nNm2 y b 0 0 nmos_lvt l=20n nfin=1\n.ends"
    copy, devices = quad_skew.mismatched(text, "quad_divider_ref", np.random.default_rng(1))
    assert devices == 2
    assert copy.startswith(".subckt quad_divider_ref")
    assert copy.rstrip().endswith(".ends quad_divider_ref")
    assert copy.count("delvtrand=") == 2


def test_mismatched_copy_refuses_device_without_fins():
    text = ".subckt quad_divider a\nNm1 x a 0 0 nmos_lvt l=20n\n.ends"
    with pytest.raises(ngspice.SimulationError):
        quad_skew.mismatched(text, "copy", np.random.default_rng(1))


def shifts(fins, count=400):
    lines = [".subckt quad_divider a"]
    lines += [f"Nm{k} x{k} a 0 0 nmos_lvt l=20n nfin={fins}" for k in range(count)]
    lines.append(".ends quad_divider")
    copy, _ = quad_skew.mismatched("\n".join(lines), "copy", np.random.default_rng(7))
    return np.array([float(v) for v in re.findall(r"delvtrand=(\S+)", copy)])


def test_mismatch_sigma_falls_with_root_of_fins():
    assert np.std(shifts(1)) == pytest.approx(0.015, rel=0.15)
    assert np.std(shifts(4)) == pytest.approx(0.0075, rel=0.15)


def top_level_cards(body):
    cards, inside = [], False
    for line in body.splitlines():
        word = line.split()[0].lower() if line.strip() else ""
        if word == ".subckt":
            inside = True
        elif word == ".ends":
            inside = False
        elif word and not inside:
            cards.append(line.split())
    return cards


def card_nodes(card):
    kind = card[0][0].upper()
    if kind in "VRC":
        return card[1:3]
    if kind == "N":
        return card[1:5]
    return card[1:-1]


PATH_CELLS = {
    "ref_buffer": ".subckt ref_buffer in clk clkb clk_ref vdd vss\nNm1 clk in vss vss nmos_lvt l=20n nfin=4\n"
                  "Nm2 clkb in vdd vdd pmos_lvt l=20n nfin=5\n.ends ref_buffer",
    "quad_divider": ".subckt quad_divider clk clkb rst q0 q90 q180 q270 vdd vss\n"
                    "Nm1 q0 clk vss vss nmos_lvt l=20n nfin=2\n.ends quad_divider",
    "feedback_divider": ".subckt feedback_divider ck n_sel0 n_sel1 fb_reset r0 fb fbb qrst vdd vss\n"
                        "Nm1 fb ck vss vss nmos_lvt l=20n nfin=6\nNm2 fbb ck vdd vdd pmos_lvt l=20n nfin=6\n"
                        "Nm3 qrst r0 vss vss nmos_lvt l=20n nfin=2\n.ends feedback_divider",
    "pfd": ".subckt pfd r v en up dn vdd vss\nNm1 up r vss vss nmos_lvt l=20n nfin=1\n.ends pfd",
}


def test_path_copies_share_only_supply_and_ground():
    decks = [quad_skew.path_copy(seed, PATH_CELLS, 0.7) for seed in (3, 4)]
    elements, nodes = [], []
    for body, names in decks:
        cards = top_level_cards(body)
        elements.append({card[0].lower() for card in cards})
        nodes.append({node.lower() for card in cards for node in card_nodes(card)})
        assert len(names) == 8 and set(names) <= nodes[-1]
    assert not elements[0] & elements[1]
    assert nodes[0] & nodes[1] == {"vdd", "0"}
    assert "quad_divider_qref_s3" in decks[0][0] and "quad_divider_qfb_s4" in decks[1][0]


def instance_cells(body):
    return {card[0].lower(): card[-1] for card in top_level_cards(body) if card[0][0].upper() == "X"}


def test_path_copy_draws_the_drivers_and_loads():
    body, _ = quad_skew.path_copy(5, PATH_CELLS, 0.7)
    cells = instance_cells(body)
    # every instance runs on its own drawn copy, none on the nominal cell
    assert cells == {"xrefbuf_s5": "ref_buffer_refbuf_s5", "xqref_s5": "quad_divider_qref_s5",
                     "xfbdiv_s5": "feedback_divider_fbdiv_s5", "xqfb_s5": "quad_divider_qfb_s5",
                     "xpfd0_s5": "pfd_pfd0_s5", "xpfd1_s5": "pfd_pfd1_s5", "xpfd2_s5": "pfd_pfd2_s5",
                     "xpfd3_s5": "pfd_pfd3_s5"}
    for name in cells.values():
        assert f".subckt {name} " in body and f".ends {name}" in body
    # 2 + 1 + 3 + 1 + 4 devices
    assert body.count("delvtrand=") == 11


def drawn_shifts(body, cell):
    copy = body[body.index(f".subckt {cell} "):body.index(f".ends {cell}")]
    return [float(value) for value in re.findall(r"delvtrand=(\S+)", copy)]


def test_path_copy_draws_differ_by_seed_and_repeat_for_a_seed():
    first, _ = quad_skew.path_copy(8, PATH_CELLS, 0.7)
    again, _ = quad_skew.path_copy(8, PATH_CELLS, 0.7)
    other, _ = quad_skew.path_copy(9, PATH_CELLS, 0.7)
    assert drawn_shifts(first, "feedback_divider_fbdiv_s8") == drawn_shifts(again, "feedback_divider_fbdiv_s8")
    assert drawn_shifts(first, "ref_buffer_refbuf_s8") != drawn_shifts(other, "ref_buffer_refbuf_s9")
    # the two quad_dividers of one seed get their own draws
    assert drawn_shifts(first, "quad_divider_qref_s8") != drawn_shifts(first, "quad_divider_qfb_s8")


def test_path_copy_fails_without_a_driver_cell():
    cells = dict(PATH_CELLS)
    del cells["feedback_divider"]
    with pytest.raises(KeyError):
        quad_skew.path_copy(1, cells, 0.7)


def test_run_batch_fails_when_the_netlist_lacks_a_drawn_cell():
    netlist = "\n".join(text for cell, text in PATH_CELLS.items() if cell != "ref_buffer")
    with pytest.raises(ngspice.SimulationError, match="ref_buffer"):
        quad_skew.run_batch(None, [1], netlist)


def test_seed_decks_keep_the_finer_step_at_the_fast_process():
    assert quad_skew.seed_step(SimpleNamespace(corner={"process": "ff"})) == pytest.approx(2e-12)
    assert quad_skew.seed_step(SimpleNamespace(corner={"process": "tt"})) == pytest.approx(3e-12)
    assert quad_skew.seed_step(SimpleNamespace(corner={"process": "ss"})) == pytest.approx(3e-12)
    with pytest.raises(KeyError):
        quad_skew.seed_step(SimpleNamespace(corner={"process": "nokit"}))


# STEP FALLBACK

def stepped_run(tmp_path, monkeypatch, outcomes, step=3e-12):
    """run_stepped against a stand-in ngspice.run that meets outcomes in turn; the steps it was asked for."""
    asked = []

    def fake_run(ctx, name, body, control):
        asked.append(control)
        outcome = outcomes[len(asked) - 1]
        if isinstance(outcome, Exception):
            (tmp_path / f"{name}.log").write_text("stalled")
            raise outcome
        return outcome

    monkeypatch.setattr(ngspice, "run", fake_run)
    ctx = SimpleNamespace(workdir=tmp_path)
    result = clock_path.run_stepped(ctx, "deck", "", lambda limit: limit, step)
    return result, asked


def test_stalled_run_goes_once_more_at_the_fine_step(tmp_path, monkeypatch):
    stall = ngspice.SimulationError("ngspice reported 'doAnalyses: TRAN:  Timestep too small; time = 1e-9'")
    result, asked = stepped_run(tmp_path, monkeypatch, [stall, "log"])
    assert result == "log"
    assert asked == [3e-12, 2e-12]
    assert (tmp_path / "deck_stalled.log").exists()


def test_run_that_passes_takes_its_own_step(tmp_path, monkeypatch):
    result, asked = stepped_run(tmp_path, monkeypatch, ["log"])
    assert result == "log" and asked == [3e-12]


def test_other_failures_are_not_run_again(tmp_path, monkeypatch):
    with pytest.raises(ngspice.SimulationError, match="singular"):
        stepped_run(tmp_path, monkeypatch, [ngspice.SimulationError("singular matrix"), "log"])


def test_stall_at_the_fine_step_fails(tmp_path, monkeypatch):
    stall = ngspice.SimulationError("timestep too small")
    with pytest.raises(ngspice.SimulationError):
        stepped_run(tmp_path, monkeypatch, [stall, "log"], step=2e-12)
    with pytest.raises(ngspice.SimulationError):
        stepped_run(tmp_path, monkeypatch, [stall, stall])
