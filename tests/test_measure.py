import numpy as np
import pytest

from pulse_warden.views import measure
from pulse_warden.views.measure import Edge, MeasureError

VDD = 1.2
NAMES = ["v(a)", "v(y)", "i(vdd)", "i(va)"]
PULSE = 99.5e-12             # s, a current on the open interval of 100 ps, integrated by trapezoids


def ramp(time, begin, end, low, high):
    return np.interp(time, [begin, end], [low, high])


def inverter_wave(output_end=0.0, peak=VDD, supply=-1e-6):
    """Input rises over 100 to 200 ps; the output falls linearly over 150 to 250 ps."""
    time = np.linspace(0, 1e-9, 2001)
    wave = {"time": time, "v(a)": ramp(time, 100e-12, 200e-12, 0, VDD),
            "v(y)": ramp(time, 150e-12, 250e-12, peak, output_end),
            "i(vdd)": np.where((time > 150e-12) & (time < 250e-12), supply, -1e-10),
            "i(va)": np.where((time > 100e-12) & (time < 200e-12), -1e-5, 0.0)}
    return wave


def write_wave(path, wave):
    columns = ["time"] + NAMES
    data = np.column_stack([wave[name] for name in columns])
    with open(path, "w") as stream:
        stream.write(" ".join(columns) + "\n")
        np.savetxt(stream, data)
    return path


# THRESHOLD CROSSINGS
@pytest.mark.parametrize("share", [0.2, 0.5, 0.8])
def test_crossing_just_past_each_threshold(share):
    time = np.linspace(0, 1e-9, 1001)
    level = share * VDD
    short = ramp(time, 0, 1e-9, 0, level * (1 - 1e-4))
    with pytest.raises(MeasureError, match="does not rise"):
        measure.crossing(time, short, level, True, 0, 1e-9)
    past = ramp(time, 0, 1e-9, 0, level * (1 + 1e-4))
    assert measure.crossing(time, past, level, True, 0, 1e-9) == pytest.approx(1e-9 / (1 + 1e-4), rel=1e-6, abs=0)


def test_crossing_sense_and_window():
    time = np.linspace(0, 1e-9, 1001)
    falling = ramp(time, 0, 1e-9, VDD, 0)
    with pytest.raises(MeasureError):
        measure.crossing(time, falling, VDD / 2, True, 0, 1e-9)
    assert measure.crossing(time, falling, VDD / 2, False, 0, 1e-9) == pytest.approx(0.5e-9, rel=1e-6, abs=0)
    with pytest.raises(MeasureError):
        measure.crossing(time, falling, VDD / 2, False, 0.6e-9, 1e-9)


def test_edge_by_hand():
    wave = inverter_wave()
    edge = measure.edge(wave, "v(a)", "v(y)", VDD, 50e-12, 1e-9, output_rising=False, input_rising=True,
                        load=10e-15, source_current="i(va)")
    # input at 50 % at 150 ps, output at 50 % at 200 ps; 80 to 20 % of a 100 ps ramp is 60 ps
    assert edge.delay == pytest.approx(50e-12, abs=1e-15)
    assert edge.transition == pytest.approx(60e-12, abs=1e-15)
    # 1 uA less 0.1 nA of leakage over 100 ps, times 1.2 V; a falling output owes no CV^2. The pulse
    # holds on 199 points 0.5 ps apart, so the trapezoids give it 99.5 ps.
    assert edge.energy == pytest.approx((1e-6 - 1e-10) * PULSE * VDD, rel=1e-3, abs=0)
    assert edge.charge == pytest.approx(1e-5 * PULSE, rel=1e-3, abs=0)


def test_leakage_switches_with_the_input():
    wave = inverter_wave()
    time = wave["time"]
    wave["i(vdd)"] = np.where(time < 150e-12, -2e-9, -1e-9)
    edge = measure.edge(wave, "v(a)", "v(y)", VDD, 50e-12, 1e-9, output_rising=False, input_rising=True, load=0.0)
    # the old state's 2 nA until the input crosses 50 % at 150 ps, the new one's 1 nA after
    assert edge.energy == pytest.approx(0.0, abs=1e-21)
    assert measure.leakage(wave["i(vdd)"], time, VDD, 50e-12, 150e-12, 1e-9) == pytest.approx(
        VDD * (2e-9 * 100e-12 + 1e-9 * 850e-12), rel=1e-9, abs=0)


def test_rising_output_owes_the_load():
    time = np.linspace(0, 1e-9, 2001)
    wave = {"time": time, "v(a)": ramp(time, 100e-12, 200e-12, VDD, 0),
            "v(y)": ramp(time, 150e-12, 250e-12, 0, VDD),
            "i(vdd)": np.where((time > 150e-12) & (time < 250e-12), -1e-4, 0.0),
            "i(va)": np.where((time > 100e-12) & (time < 200e-12), 1e-5, 0.0)}
    edge = measure.edge(wave, "v(a)", "v(y)", VDD, 50e-12, 1e-9, output_rising=True, input_rising=False,
                        load=10e-15, source_current="i(va)")
    assert edge.energy == pytest.approx(1e-4 * PULSE * VDD - 10e-15 * VDD ** 2, rel=1e-3, abs=0)
    assert edge.charge < 0


@pytest.mark.parametrize("left, settles", [(0.011, False), (0.009, True)])
def test_output_must_settle(left, settles):
    wave = inverter_wave(output_end=left * VDD)
    arguments = dict(output_rising=False, input_rising=True, load=0.0)
    if settles:
        measure.edge(wave, "v(a)", "v(y)", VDD, 50e-12, 1e-9, **arguments)
    else:
        with pytest.raises(MeasureError, match="too short"):
            measure.edge(wave, "v(a)", "v(y)", VDD, 50e-12, 1e-9, **arguments)


def test_charge_of_the_wrong_sign_fails():
    wave = inverter_wave()
    wave["i(va)"] = -wave["i(va)"]
    with pytest.raises(MeasureError, match="wrong sign"):
        measure.edge(wave, "v(a)", "v(y)", VDD, 50e-12, 1e-9, output_rising=False, input_rising=True,
                     load=0.0, source_current="i(va)")


def test_integral_by_hand():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 2.0, 0.0])
    assert measure.integral(time, value, 0.0, 2.0) == pytest.approx(2.0)
    assert measure.integral(time, value, 0.5, 1.5) == pytest.approx(1.5)
    with pytest.raises(MeasureError):
        measure.integral(time, value, 0.0, 2.5)


def test_quiet_edge_by_hand():
    wave = inverter_wave(peak=0.0)
    # 1 uA over 100 ps from VDD, less 0.1 nA of leakage over the whole window
    energy = measure.input_energy(wave, "v(a)", VDD, 50e-12, 1e-9, input_rising=True)
    assert energy == pytest.approx((1e-6 - 1e-10) * PULSE * VDD, rel=1e-3, abs=0)


@pytest.mark.parametrize("end, move", [(0.0, VDD), (0.9, 0.3), (VDD, 0.0)])
def test_quiet_move_by_hand(end, move):
    wave = inverter_wave(output_end=end)
    assert measure.quiet_move(wave, ["v(y)"], 50e-12, 1e-9) == pytest.approx(move)


def test_quiet_move_takes_the_greater_output_in_either_order():
    wave = inverter_wave(output_end=0.9)
    wave["v(z)"] = wave["v(y)"] * 0.5
    assert measure.quiet_move(wave, ["v(y)", "v(z)"], 50e-12, 1e-9) == pytest.approx(0.3)
    assert measure.quiet_move(wave, ["v(z)", "v(y)"], 50e-12, 1e-9) == pytest.approx(0.3)


def test_quiet_move_of_an_empty_window_fails():
    with pytest.raises(MeasureError, match="no sample"):
        measure.quiet_move(inverter_wave(), ["v(y)"], 2e-9, 3e-9)


# SIDE STATES
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_of_unequal_states(order):
    edges = {0: Edge(100e-12, 1e-12, 0, 0), 1: Edge(120e-12, 1e-12, 0, 0)}
    candidates = [(state, edges[state]) for state in order]
    state, edge = measure.slowest(candidates)
    assert state == 1 and edge.delay == 120e-12


def test_slowest_of_none_fails():
    with pytest.raises(MeasureError):
        measure.slowest([])


# WAVEFORM FILES
def test_read_wave_round_trip(tmp_path):
    path = write_wave(tmp_path / "p0.txt", inverter_wave())
    wave = measure.read_wave(path, NAMES)
    assert wave["v(y)"][0] == pytest.approx(VDD)


def test_read_wave_missing(tmp_path):
    with pytest.raises(MeasureError, match="did not write"):
        measure.read_wave(tmp_path / "p0.txt", NAMES)


def test_read_wave_garbled(tmp_path):
    path = write_wave(tmp_path / "p0.txt", inverter_wave())
    lines = path.read_text().splitlines()
    lines[40] = "0.1 0.2 oops"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="garbled"):
        measure.read_wave(path, NAMES)


def test_read_wave_wrong_columns(tmp_path):
    path = write_wave(tmp_path / "p0.txt", inverter_wave())
    with pytest.raises(MeasureError, match="columns"):
        measure.read_wave(path, ["v(a)", "v(x)", "i(vdd)", "i(va)"])


def test_read_wave_not_a_number(tmp_path):
    wave = inverter_wave()
    wave["v(y)"][10] = np.nan
    path = write_wave(tmp_path / "p0.txt", wave)
    with pytest.raises(MeasureError, match="not numbers"):
        measure.read_wave(path, NAMES)


def test_ramp_of_a_slew():
    assert measure.THRESHOLDS.ramp(60e-12) == pytest.approx(100e-12, rel=1e-6, abs=0)
