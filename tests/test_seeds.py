import numpy as np
import pytest

from benches import blocks, ngspice, seeds
from model import parameters

NETLIST = """
.subckt pfd r v en up dn vdd vss
Nm1 up r vdd vdd pmos_lvt l=20n nfin=2
Nm2 dn v vss vss nmos_lvt l=20n nfin=4 ; a comment
.ends pfd
"""


def test_spacings_in_phase_order():
    # R90 leads the window, so R0's spacing to R90 runs to R90's second edge
    firsts = [16.05e-9, 12.30e-9, 13.55e-9, 14.80e-9]
    seconds = [21.05e-9, 17.30e-9, 18.55e-9, 19.80e-9]
    spacings = seeds.ring_spacings(firsts, seconds)
    assert spacings * 1e12 == pytest.approx([1250.0, 1250.0, 1250.0, 1250.0])
    assert spacings.sum() == pytest.approx(5e-9)


def test_uneven_spacings():
    firsts = [10.000e-9, 11.253e-9, 12.500e-9, 13.748e-9]
    seconds = [15.000e-9, 16.253e-9, 17.500e-9, 18.748e-9]
    assert seeds.ring_spacings(firsts, seconds) * 1e12 == pytest.approx([1253.0, 1247.0, 1248.0, 1252.0])


def test_phase_out_of_order_raises():
    firsts = [10.0e-9, 13.5e-9, 11.25e-9, 13.75e-9]
    seconds = [f + 5e-9 for f in firsts]
    with pytest.raises(ngspice.SimulationError):
        seeds.ring_spacings(firsts, seconds)


def test_feedback_spacings_follow_the_delays():
    reference = np.full(4, 1.25e-9)
    # V90 later than R90 by 3 ps more than V0 against R0 widens V0-V90 by 3 ps
    feedback = seeds.feedback_spacings(reference, [0.0, 3e-12, 0.0, 0.0])
    assert feedback * 1e12 == pytest.approx([1253.0, 1247.0, 1250.0, 1250.0])
    assert feedback.sum() == pytest.approx(5e-9)


def found_edges(delays_ps):
    found = {}
    for window, row in enumerate(delays_ps):
        for index, phase in enumerate(seeds.PHASES):
            rise = 10e-9 * (window + 1) + 1.25e-9 * index
            found[seeds.edge_names(window, "r", phase)] = rise
            found[seeds.edge_names(window, "v", phase)] = rise + row[index] * 1e-12
    return found


def test_pfd_delays_sign():
    found = found_edges([[-20, -19, -21, -20], [1, 0, 2, 1], [20, 21, 19, 22]])
    delays = seeds.pfd_delays(found)
    assert delays[0] * 1e12 == pytest.approx([-20, -19, -21, -20])
    assert delays[2].mean() * 1e12 == pytest.approx(20.5)


def test_pfd_delay_of_a_missed_edge_raises():
    found = found_edges([[0, 0, 0, 0], [0, 0, 0, 0], [0, 0, 0, 1250]])
    with pytest.raises(ngspice.SimulationError):
        seeds.pfd_delays(found)


def test_balance_on_measured_delays():
    # UP wins by 0.05 fC at the PFD inputs' zero, so V must lead by 5 ps at 0.01 fC/ps
    delays = [-19.2, 0.8, 20.8]
    charges = [0.01 * (d + 5.0) for d in delays]
    spe, slope = seeds.balance(delays, charges)
    assert spe == pytest.approx(-5.0)
    assert slope == pytest.approx(0.01)


def test_balance_swapped_sign_raises():
    with pytest.raises(ValueError, match="swapped"):
        seeds.balance([-20, 0, 20], [0.2, 0.0, -0.2])


def test_spread_known_answer():
    mean, sigma, three = seeds.spread([1.0, 3.0, 5.0])
    assert (mean, sigma, three) == pytest.approx((3.0, 2.0, 9.0))
    assert seeds.spread([-1.0, -3.0, -5.0])[2] == pytest.approx(9.0)


def test_spread_refuses_a_missing_seed():
    with pytest.raises(ValueError):
        seeds.spread([1.0, float("nan"), 2.0])
    with pytest.raises(ValueError):
        seeds.spread([1.0])


def test_worst_seed_both_orders():
    assert seeds.worst_seed([1, 2, 3], [4.0, -9.0, 6.0]) == (2, -9.0)
    assert seeds.worst_seed([3, 2, 1], [6.0, -9.0, 4.0]) == (2, -9.0)
    assert seeds.worst_seed([1, 2], [9.0, 8.0]) == (1, 9.0)
    with pytest.raises(ValueError):
        seeds.worst_seed([1, 2], [1.0])


def test_charge_share_sign():
    # V late at the balance means DN wins, so UP must be the smaller
    assert seeds.charge_share(4e-12, 40e-12) == pytest.approx(-4 / 42)
    assert seeds.charge_share(-2e-12, 40e-12) == pytest.approx(2 / 41)
    with pytest.raises(ValueError):
        seeds.charge_share(1e-12, 0.0)


def test_charge_share_balances_a_large_offset():
    # V 66 ps early against a 30 ps reset: UP for 30 ps and DN for 96 ps carry equal charge
    share = seeds.charge_share(-66e-12, 30e-12)
    assert abs(share) < 2
    assert (1 + share / 2) * 30 == pytest.approx((1 - share / 2) * 96)


def test_seeded_params_move_pump_and_spacings():
    params = parameters.load("tests/cases/fitted_tt.json")
    reference = [1.26e-9, 1.24e-9, 1.25e-9, 1.25e-9]
    feedback = [1.25e-9, 1.25e-9, 1.245e-9, 1.255e-9]
    trial = seeds.seeded_params(params, reference, feedback, {"pump1": 0.1})
    assert trial.reference_quad_spacings_s == pytest.approx(reference)
    assert trial.feedback_quad_spacings_s == pytest.approx(feedback)
    up, dn = trial.pump1_up_current_a[22], trial.pump1_dn_current_a[22]
    mean = (params.pump1_up_current_a[22] + params.pump1_dn_current_a[22]) / 2
    assert up / mean == pytest.approx(1.05)
    assert dn / mean == pytest.approx(0.95)
    assert trial.pump2_up_current_a == params.pump2_up_current_a


def test_draw_is_fixed_and_per_instance():
    netlist = NETLIST
    original = {"Xpfd0": ("pfd", 3), "Xpfd90": ("pfd", 4)}
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(seeds, "DRAWN", original)
        first = seeds.copies(netlist, 5, ("Xpfd0", "Xpfd90"))
        again = seeds.copies(netlist, 5, ("Xpfd0", "Xpfd90"))
        other = seeds.copies(netlist, 6, ("Xpfd0",))
        assert first == again
        assert first["Xpfd0"][1] != other["Xpfd0"][1]
        assert first["Xpfd0"][1].replace("xpfd0", "") != first["Xpfd90"][1].replace("xpfd90", "")
        assert first["Xpfd0"][1].count("delvtrand=") == 2
        assert seeds.copies(netlist, 0, ("Xpfd0",)) == {}


def test_with_copies_renames_only_the_drawn_instance():
    body = "Xpfd0 r0 v0 en up0 dn0 vdd 0 pfd\nXpfd90 r90 v90 en up90 dn90 vdd 0 pfd"
    drawn = {"Xpfd0": ("pfd_pfd0_s1", ".subckt pfd_pfd0_s1 r v en up dn vdd vss\n.ends pfd_pfd0_s1\n")}
    text = seeds.with_copies(body, drawn, ("Xpfd0", "Xpfd90"))
    assert "Xpfd0 r0 v0 en up0 dn0 vdd 0 pfd_pfd0_s1\n" in text
    assert text.endswith("Xpfd90 r90 v90 en up90 dn90 vdd 0 pfd")
    assert text.startswith(".subckt pfd_pfd0_s1")


def test_with_copies_missing_instance_raises():
    with pytest.raises(ngspice.SimulationError):
        seeds.with_copies("Xpfd0 r0 v0 en up0 dn0 vdd 0 pfd", {}, ("Xpfd90",))


def test_every_drawn_instance_is_in_the_pulse_deck():
    state = {}
    body = blocks.pulse_body(0.7, 0.35, seeds.CODE, seeds.X2, state, seeds.DELAYS, sense=True)
    assert seeds.with_copies(body, {}, tuple(seeds.DRAWN)) == body
    startup = blocks.pulse_startup_body(0.7, [0.35], [(seeds.CODE, seeds.X2)], sense=True)
    assert seeds.with_copies(startup, {}, seeds.STARTUP_INSTANCES) == startup


def test_groups_cover_every_drawn_instance_once():
    grouped = [instance for group in seeds.GROUPS.values() for instance in group]
    assert sorted(grouped) == sorted(seeds.DRAWN)
    keys = [key for _, key in seeds.DRAWN.values()]
    assert len(set(keys)) == len(keys)


def test_csv_round_trip(tmp_path):
    row = {key: 1.5 for key in seeds.COLUMNS}
    row["seed"] = 7
    path = tmp_path / "seeds.csv"
    seeds.write_csv(path, [row])
    back = seeds.read_csv(path)
    assert list(back) == [7]
    assert back[7]["spe_ps"] == pytest.approx(1.5)


def test_garbled_csv_raises(tmp_path):
    path = tmp_path / "seeds.csv"
    path.write_text("seed,spe_ps\n1,2.0\n")
    with pytest.raises(ValueError):
        seeds.read_csv(path)
    row = {key: 1.5 for key in seeds.COLUMNS}
    row["spe_ps"] = "nan?"
    seeds.write_csv(path, [row])
    with pytest.raises(ValueError):
        seeds.read_csv(path)


def test_summary_known_answer():
    rows = []
    for seed, spe, spur in ((1, 10.0, -80.0), (2, -50.0, -60.0), (3, 20.0, -70.0)):
        row = {key: 0.0 for key in seeds.COLUMNS}
        row.update(seed=seed, spe_ps=spe, spur_dbc=spur, minutes=1.5)
        rows.append(row)
    lines = dict(line.split(" = ") for line in seeds.summary(rows, "tt") if not line.startswith("#"))
    assert float(lines["spe_mean_ps"]) == pytest.approx(-6.67, abs=0.01)
    assert float(lines["spe_sigma_ps"]) == pytest.approx(37.86, abs=0.01)
    assert float(lines["spe_3sigma_ps"]) == pytest.approx(6.67 + 3 * 37.86, abs=0.05)
    assert lines["spe_worst_seed"] == "2"
    assert lines["spe_over_limit_seeds"] == "1"
    assert float(lines["spur_3sigma_dbc"]) == pytest.approx(-70.0 + 30.0)
    assert lines["spur_worst_seed"] == "2"
    assert lines["spe_pass"] == "0"
    assert float(lines["spe_one_draw_ps"]) == pytest.approx(7.79)
