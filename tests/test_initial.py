"""The start state (utflip.initial): every latch holds the complement of the bit to write, in both
engines, so that a settled probe shows a written bit. Levels are checked against the cells'
outputs (switch level), against ngspice's own waveforms after a write, and at t = 0 in both
engines."""

import pytest

from utflip.cellmodel import load_cell_model
from utflip.initial import start_levels, written_levels
from utflip.model import Corner, Plan, Strike
from utflip.roles import known_cells
from utflip.solver_engine import SolverEngine
from utflip.storage import propagate

# read from the kit's .subckt text (the output stage inverts or buffers the slave's node):
# dfxtp_1 Q = not a_1059_315# (X11/X23), a_1059_315# = not a_891_413# (X1/X9), a_891_413# joined to
# a_634_159# through X3/X13, a_634_159# = not a_466_413# (X6/X7); dlxbn_1 Q = not a_716_21#
# (X2/X7) and a_716_21# = not a_560_47# (X1/X20), so Q follows a_560_47#
WRITTEN_1 = {
    "dfxtp_1": {"a_466_413#": 0, "a_634_159#": 1, "a_1059_315#": 0, "a_891_413#": 1},
    "dlxbn_1": {"a_560_47#": 1, "a_716_21#": 0},
}


@pytest.mark.parametrize("cell", sorted(WRITTEN_1))
def test_written_levels_read_from_the_netlist(kit, cell):
    m = load_cell_model(kit, cell)
    assert written_levels(m.cell, m.roles, m.latches, 1) == WRITTEN_1[cell]
    assert start_levels(m.cell, m.roles, m.latches, 0) == WRITTEN_1[cell]  # bit 0 starts from bit 1
    assert start_levels(m.cell, m.roles, m.latches, 1) == {n: 1 - v for n, v in WRITTEN_1[cell].items()}


@pytest.mark.parametrize("cell", known_cells())
def test_every_latch_has_opposite_levels_and_the_output_shows_the_bit(kit, cell):
    m = load_cell_model(kit, cell)
    for bit in (0, 1):
        lv = written_levels(m.cell, m.roles, m.latches, bit)
        for latch in m.latches:
            a, b = (lv[n] for n in latch.storage_nodes)
            assert a != b, (cell, latch.storage_nodes)
        # in the struck latch's hold condition with these levels, the first output shows the bit
        hold = dict(m.latches[-1].hold)
        out = propagate(m.cell, {**hold, **m.roles.fixed, **{p: bit for p in m.roles.data}, **lv})
        assert out[m.roles.outputs[0]] == bit, cell


def _plan(latch, bit, t_stop_s, t_phase_s=20e-9, corner=Corner("tt", 1.0, 27.0), strike=None):
    return Plan(corner, latch.hold, bit, t_phase_s, t_stop_s, strike, t_phase_s / 400)


@pytest.mark.parametrize("bit", [0, 1])
def test_both_engines_start_from_the_other_bit(kit, engine, cache_path, bit):
    """2 ps into a run (before any clock edge) every storage node of dfxtp_1 sits at its level for
    the other bit, within 3 % of the supply, in ngspice and in the solver."""
    m = load_cell_model(kit, "dfxtp_1")
    latch = m.latches[-1]
    start = start_levels(m.cell, m.roles, m.latches, bit)
    plan = _plan(latch, bit, 2e-12, strike=Strike("a_891_413#", "1to0", 0.0, 1e-12))  # no charge
    for eng in (engine, SolverEngine(kit, cache_path)):
        r = eng.run(m, plan)
        for net, level in start.items():
            assert r.traces[net.lower()].v_end == pytest.approx(level * 1.0, abs=0.03), (type(eng).__name__, net)


@pytest.mark.parametrize("bit", [0, 1])
def test_ngspice_writes_the_switch_level_state(kit, engine, bit):
    """After the four phases (20 ns each, 1.0 V, 27 C) ngspice holds the switch-level levels."""
    m = load_cell_model(kit, "dfxtp_1")
    latch = m.latches[-1]
    lv = written_levels(m.cell, m.roles, m.latches, bit)
    r = engine.run(m, _plan(latch, bit, 5 * 20e-9))
    for net, level in lv.items():
        assert r.traces[net.lower()].v_end == pytest.approx(level * 1.0, abs=0.03), net
