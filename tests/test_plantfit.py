import numpy as np
import pytest

from ginstrobe import plantfit

PS = 1e-12
STEPS = (124, 140, 150, 180)


def linear_plant(steps=STEPS, interp0=290.0, fall_extra=3.0):
    """A plant whose taps are linear in the code and whose interpolator is linear in the weight."""
    plant = {}
    fixed = dict(rx=194, buf=140, line_src=100, line_src_meas=105, rep_src=117, rep_src_meas=120, out_mux=110,
                 replica=516, rx_copy=199)
    for name, value in fixed.items():
        plant[name] = np.array([value, value + fall_extra]) * PS
    plant["sa_aperture"] = np.array([-10.0, 7.0]) * PS
    plant["sa_delay"] = 250 * PS
    plant["pd_flip"] = -1.0 * PS
    plant["pd_delay"] = 265 * PS
    plant["bias_settle"] = 44e-9
    taps = np.zeros((4, 17, 2))
    interp = np.zeros((4, 9, 2))
    for band, step in enumerate(steps):
        for index, scale in enumerate((1.0, 1.05)):
            taps[band, :, index] = np.arange(17) * step * scale * PS
            interp[band, :, index] = (interp0 + np.arange(9) / 8 * step * scale) * PS
    plant["taps"], plant["interp"] = taps, interp
    return plant


# Table

def test_table_round_trip(tmp_path):
    first, second = linear_plant(), linear_plant(steps=(100, 110, 120, 130))
    path = tmp_path / "plant.mem"
    plantfit.write_table(path, first, second)
    words = path.read_text().split()
    assert len(words) == 2 + 2 * plantfit.SET_WORDS
    assert int(words[0], 16) == plantfit.MAGIC
    read_first, read_second = plantfit.read_table(path)
    assert read_first["pd_flip"] == pytest.approx(-1.0 * PS, abs=1e-18)
    assert read_first["rx"] == pytest.approx([194 * PS, 197 * PS], abs=1e-18)
    assert read_second["taps"][3, 16, 0] == pytest.approx(16 * 130 * PS, abs=1e-18)
    assert read_first["taps"][3, 16, 0] == pytest.approx(16 * 180 * PS, abs=1e-18)


def test_table_words_in_plant_order():
    words = plantfit.set_words(linear_plant())
    assert len(words) == plantfit.SET_WORDS == 232
    # rx rising, rx falling, then buf; the detector flip point after the sampler
    assert words[:3] == [194000, 197000, 140000]
    assert words[2 * len(plantfit.PAIRS) + 1] == -1000
    taps_start = 2 * len(plantfit.PAIRS) + len(plantfit.SCALARS)
    # band 0, tap 1, rising then falling
    assert words[taps_start + 2:taps_start + 4] == [124000, round(124000 * 1.05)]


def test_comment_lines_are_passed_over(tmp_path):
    path = tmp_path / "plant.mem"
    plantfit.write_table(path, linear_plant())
    path.write_text("// made by a test\n// second line\n" + path.read_text())
    assert plantfit.read_table(path)[0]["rx"] == pytest.approx([194 * PS, 197 * PS], abs=1e-18)
    path.write_text("// only comments\n")
    with pytest.raises(plantfit.FitError):
        plantfit.read_table(path)


def test_one_set_serves_both(tmp_path):
    path = tmp_path / "plant.mem"
    plantfit.write_table(path, linear_plant())
    first, second = plantfit.read_table(path)
    assert np.array_equal(first["taps"], second["taps"])


@pytest.mark.parametrize("text", ["", "504c4e54\n000000e8\n", "zz\n" * 466])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "plant.mem"
    path.write_text(text)
    with pytest.raises(plantfit.FitError):
        plantfit.read_table(path)


def test_bad_plant_values_fail():
    plant = linear_plant()
    plant["replica"] = np.array([516 * PS, np.nan])
    with pytest.raises(plantfit.FitError):
        plantfit.set_words(plant)
    plant = linear_plant()
    plant["taps"] = plant["taps"][:, :16]
    with pytest.raises(plantfit.FitError):
        plantfit.set_words(plant)
    plant = linear_plant()
    plant["rx"] = np.array([194 * PS])
    with pytest.raises(plantfit.FitError):
        plantfit.set_words(plant)


# Plant equations

def test_pad_delay_at_taps_and_between():
    plant = linear_plant()
    fixed = (194 + 100 + 290 + 117 + 516) * PS
    assert plantfit.pad_delay(plant, 1, 16) == pytest.approx(fixed + 2 * 140 * PS)
    # even tap 2 with 3 units on tap 3, then odd tap 3 with 2 units on tap 4
    assert plantfit.pad_delay(plant, 1, 19) == pytest.approx(fixed + (2 + 3 / 8) * 140 * PS)
    assert plantfit.pad_delay(plant, 1, 26) == pytest.approx(fixed + (3 + 2 / 8) * 140 * PS)
    assert plantfit.pad_delay(plant, 3, 128) == pytest.approx(fixed + 16 * 180 * PS)


def test_pad_delay_falling_edge_uses_falling_tables():
    plant = linear_plant()
    # rx, line_src, rep_src and replica fall 3 ps slower; the interpolator does not
    fixed = (194 + 100 + 290 + 117 + 516 + 4 * 3) * PS
    assert plantfit.pad_delay(plant, 0, 8, edge=1) == pytest.approx(fixed + 124 * 1.05 * PS)


def test_mixer_follows_the_measured_weight_shape_and_mirrors_on_odd_taps():
    plant = linear_plant()
    # a bowed weight table in band 0: half the spacing already at weight 2, odd side 10 ps slower
    plant["interp"][0, :, 0] = np.array([290, 310, 352, 370, 384, 396, 404, 410, 424]) * PS
    trigger, delay = plantfit.mixer_delay(plant, 0, 1, 1, 2)
    assert trigger == 2
    assert delay == pytest.approx(290 * PS + (62 / 134) * (124 + 10) * PS)
    # odd tap 3 carrying 6 units, so 2 units sit on the later even tap 4
    trigger, delay = plantfit.mixer_delay(plant, 0, 2, 1, 6)
    assert trigger == 3
    assert delay == pytest.approx(300 * PS + (62 / 134) * (124 - 10) * PS)
    # weight on one side only
    assert plantfit.mixer_delay(plant, 0, 2, 1, 0) == (4, pytest.approx(290 * PS))
    assert plantfit.mixer_delay(plant, 0, 2, 1, 8) == (3, pytest.approx(300 * PS))


def test_lock_phases_known_answer():
    plant = linear_plant()
    period = 1 / 600e6
    fixed = (194 + 100 + 290 + 117 + 516) * PS
    expected = (period - fixed) / (124 * PS) * 8
    assert plantfit.lock_phases(plant, 0, period) == {1: pytest.approx(expected, abs=1e-6)}
    # at twice the frequency the same code is two periods, and three periods lie further up
    found = plantfit.lock_phases(plant, 0, period / 2)
    assert found[2] == pytest.approx(expected, abs=1e-6)
    assert found[3] == pytest.approx(expected + period / 2 / (124 * PS) * 8, abs=1e-6)


def test_lock_point_takes_the_lowest_band_in_the_window():
    period = 1 / 600e6
    # band 0 locks one period up at code 1.2, below the window, and two periods up at code 5.9
    band, count, phase = plantfit.lock_point(linear_plant(steps=(360, 124, 140, 150)), period)
    assert (band, count) == (0, 2)
    assert phase == pytest.approx((2 * period - 1217 * PS) / (360 * PS) * 8, abs=1e-6)
    # band 0 locks at code 15, above the window, so band 1 at code 11.2 is taken
    band, count, phase = plantfit.lock_point(linear_plant(steps=(30, 40, 140, 150)), period)
    assert (band, count) == (1, 1)
    assert phase == pytest.approx((period - 1217 * PS) / (40 * PS) * 8, abs=1e-6)
    with pytest.raises(plantfit.FitError):
        plantfit.lock_point(linear_plant(steps=(10, 10, 10, 10)), period)


def test_lock_phases_not_rising_fails():
    plant = linear_plant()
    plant["taps"][0, 9, 0] = plant["taps"][0, 7, 0]
    with pytest.raises(plantfit.FitError):
        plantfit.lock_phases(plant, 0, 1 / 600e6)


def test_fit_of_some_bands_needs_a_base(tmp_path):
    with pytest.raises(plantfit.FitError):
        plantfit.fit(tmp_path, 1.2, bands=[0, 3])
    with pytest.raises(plantfit.FitError):
        plantfit.fit(tmp_path, 1.2, bands=[4], base=linear_plant())
    with pytest.raises(plantfit.FitError):
        plantfit.fit(tmp_path, 1.2, bands=[], base=linear_plant())


# Measurement helpers

def test_flip_point_known_answer_in_either_order():
    values = np.arange(-5, 6) * PS
    readings = (values > 1.5 * PS).astype(int)
    assert plantfit.flip_point(values, readings) == pytest.approx(1.5 * PS)
    assert plantfit.flip_point(values[::-1], readings[::-1]) == pytest.approx(1.5 * PS)


def test_flip_point_allows_a_misread_next_to_it_only():
    values = np.arange(-10, 11) * PS
    readings = (values > 0).astype(int)
    readings[values == 1 * PS] = 0
    assert abs(plantfit.flip_point(values, readings)) <= 1.5 * PS
    readings = (values > 0).astype(int)
    readings[values == 8 * PS] = 0
    with pytest.raises(plantfit.FitError):
        plantfit.flip_point(values, readings)


@pytest.mark.parametrize("readings", [[0, 0, 0, 0], [1, 1, 0, 0], [0, 2, 1, 1]])
def test_flip_point_without_a_flip_fails(readings):
    with pytest.raises(plantfit.FitError):
        plantfit.flip_point(np.arange(4) * PS, np.array(readings))


def test_agreed_mean_and_spread():
    assert plantfit.agreed([1.0, 2.0], [1.2, 2.0], 0.3, "x") == pytest.approx([1.1, 2.0])
    with pytest.raises(plantfit.FitError):
        plantfit.agreed([1.0, 2.0], [1.0, 2.5], 0.3, "x")


def test_nearest_edges():
    edges = np.array([1.0, 2.0, 3.0])
    assert plantfit.nearest(edges, np.array([0.2, 1.4, 1.6, 9.0])) == pytest.approx([1.0, 1.0, 2.0, 3.0])
    with pytest.raises(plantfit.FitError):
        plantfit.nearest([], np.array([1.0]))


def test_settle_time_known_answer():
    time_axis = np.arange(0, 200e-9, 0.1e-9)
    current = 40e-6 * (1 - np.exp(-np.clip(time_axis - 5e-9, 0, None) / 8e-9))
    settle = plantfit.settle_time(time_axis, current, 5e-9, 155e-9)
    assert settle == pytest.approx(8e-9 * np.log(100), rel=0.01)
    # twice the time constant doubles it
    current = 40e-6 * (1 - np.exp(-np.clip(time_axis - 5e-9, 0, None) / 16e-9))
    assert plantfit.settle_time(time_axis, current, 5e-9, 155e-9) == pytest.approx(16e-9 * np.log(100), rel=0.01)


def test_settle_time_still_moving_or_dead_fails():
    time_axis = np.arange(0, 200e-9, 0.1e-9)
    with pytest.raises(plantfit.FitError):
        plantfit.settle_time(time_axis, 1e-6 + time_axis * 1e3, 5e-9, 155e-9)
    with pytest.raises(plantfit.FitError):
        plantfit.settle_time(time_axis, np.zeros_like(time_axis), 5e-9, 155e-9)
    with pytest.raises(plantfit.FitError):
        plantfit.settle_time(time_axis, np.ones_like(time_axis), 5e-9, 300e-9)


def test_corner_header_moves_the_junction(tmp_path, monkeypatch):
    header = tmp_path / "given.spice"
    header.write_text("* slow\n.lib x mos_ss\n.temp 125\n.param vdd=1.14\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    assert plantfit.corner_header(tmp_path) == header
    moved = plantfit.corner_header(tmp_path, 85)
    assert ".temp 85\n" in moved.read_text()
    assert ".temp 125" not in moved.read_text()
    header.write_text("* no junction\n")
    with pytest.raises(plantfit.FitError):
        plantfit.corner_header(tmp_path, 85)


# Schedules and readings from synthetic waveforms

def square(time_axis, rises, falls, vdd=1.2, edge=20 * PS):
    """Trapezoid pulses crossing half the supply at the given times."""
    level = np.zeros_like(time_axis)
    for rise, fall in zip(rises, falls):
        up = np.clip((time_axis - rise) / edge + 0.5, 0, 1)
        down = np.clip((time_axis - fall) / edge + 0.5, 0, 1)
        level = np.maximum(level, up - down)
    return vdd * level


def test_sampler_schedule_puts_each_offset_at_the_clock():
    period = 1 / 600e6
    edges, phases = plantfit.sampler_schedule(period, 200 * PS, 230 * PS)
    starts = [rise for rise, _ in plantfit.ck_edges(len(phases), period)]
    rises = [index for index, phase in enumerate(phases) if phase == "rise"]
    falls = [index for index, phase in enumerate(phases) if phase == "fall"]
    assert len(rises) == len(falls) == plantfit.SAMPLER_OFFSETS.size
    # one cycle without a pulse between the sweeps
    assert len(edges) == len(phases) - 1
    first_rise = edges[rises[0]][0]
    assert first_rise == pytest.approx(starts[rises[0]] - 200 * PS + plantfit.SAMPLER_OFFSETS[0])
    last_fall = edges[-1][1]
    assert last_fall == pytest.approx(starts[falls[-1]] - 230 * PS + plantfit.SAMPLER_OFFSETS[-1])
    times = np.ravel(edges)
    assert np.all(np.diff(times) > 0)


def test_read_sampler_gives_apertures_with_their_signs():
    period = 1 / 600e6
    vdd = 1.2
    edges, phases = plantfit.sampler_schedule(period, 0.0, 0.0)
    clocks = np.array([rise for rise, _ in plantfit.ck_edges(len(phases), period)]) + 140 * PS
    time_axis = np.arange(0, clocks[-1] + period, 1 * PS)
    # tap 2 edges sit at the scheduled offsets from the clock
    tap_rises = [rise + 140 * PS for rise, _ in edges]
    tap_falls = [fall + 140 * PS for _, fall in edges]
    aperture = {"rise": -10 * PS, "fall": 6 * PS}
    # the sampler reads the tap's level, a rising edge counting up to its aperture after the clock
    readings = []
    for clock in clocks:
        last_rise = max([r for r in tap_rises if r <= clock + aperture["rise"]], default=-1)
        last_fall = max([f for f in tap_falls if f <= clock + aperture["fall"]], default=-1)
        readings.append(int(last_rise > last_fall))
    pairs = list(zip(clocks, readings, [0] + readings))
    q_rises = [clock + 250 * PS for clock, level, before in pairs if level and not before]
    q_falls = [clock + 250 * PS for clock, level, before in pairs if before and not level]
    q_falls += [time_axis[-1] + 1] * (len(q_rises) - len(q_falls))
    data = {"time": time_axis, "ck_logic": square(time_axis, clocks, clocks + period / 2),
            "t2": square(time_axis, tap_rises, tap_falls), "q0": square(time_axis, q_rises, q_falls)}
    result = plantfit.read_sampler(data, vdd, period, phases)
    # the sweep steps by 3 ps
    assert result["sa_aperture"][0] == pytest.approx(-10 * PS, abs=1.6 * PS)
    assert result["sa_aperture"][1] == pytest.approx(6 * PS, abs=1.6 * PS)
    assert result["sa_delay"] == pytest.approx(250 * PS, abs=0.5 * PS)


def test_read_band_known_delays():
    period = 1 / 600e6
    vdd = 1.2
    step = 130 * PS
    cycles = 6
    starts = 1e-9 + np.arange(cycles) * period
    time_axis = np.arange(0, starts[-1] + 4e-9, 1 * PS)
    delays = {"ckr": 190 * PS, "ck_logic": 330 * PS, "t0": 290 * PS}
    data = {"time": time_axis}
    for name, delay in delays.items():
        data[name] = square(time_axis, starts + delay, starts + delay + period / 2)
    for tap in range(1, 17):
        delay = delays["t0"] + tap * step
        data[f"t{tap}"] = square(time_axis, starts + delay, starts + delay + period / 2)
    chain = {"ck_out": 290 + 300, "dll_clk": 590 + 110, "rep_in": 590 + 117, "pad": 707 + 516, "fbr": 1223 + 199}
    for name, delay in chain.items():
        data[name] = square(time_axis, starts + delay * PS, starts + delay * PS + period / 2)
    data["padp"] = data.pop("pad")
    data["padn"] = vdd - data["padp"]
    data["ck_p_src"] = square(time_axis, starts, starts + period / 2)
    data["ck_n_src"] = vdd - data["ck_p_src"]
    result = plantfit.read_band(data, vdd, (2, 3))
    for edge in plantfit.EDGES:
        assert result[edge]["taps"] == pytest.approx(np.arange(17) * step, abs=0.1 * PS)
        fixed = result[edge]["fixed"]
        assert fixed["rx"] == pytest.approx(190 * PS, abs=0.1 * PS)
        assert fixed["buf"] == pytest.approx(140 * PS, abs=0.1 * PS)
        assert fixed["line_src"] == pytest.approx(100 * PS, abs=0.1 * PS)
        assert fixed["interp0"] == pytest.approx(300 * PS, abs=0.1 * PS)
        assert fixed["rep_src"] == pytest.approx(117 * PS, abs=0.1 * PS)
        assert fixed["replica"] == pytest.approx(516 * PS, abs=0.1 * PS)
        assert fixed["rx_copy"] == pytest.approx(199 * PS, abs=0.1 * PS)


def test_read_band_unsettled_line_fails():
    period = 1 / 600e6
    vdd = 1.2
    starts = 1e-9 + np.arange(6) * period
    time_axis = np.arange(0, starts[-1] + 4e-9, 1 * PS)
    data = {"time": time_axis, "ck_p_src": square(time_axis, starts, starts + period / 2)}
    data["ck_n_src"] = vdd - data["ck_p_src"]
    # each edge runs the line 20 ps a tap slower than the one before
    scale = 130 * PS + np.arange(6) * 20 * PS
    for name, delay in {"ckr": 190, "ck_logic": 330}.items():
        data[name] = square(time_axis, starts + delay * PS, starts + delay * PS + period / 2)
    for tap in range(17):
        at = starts + 290 * PS + tap * scale / 4
        data[f"t{tap}"] = square(time_axis, at, at + period / 2)
    for name, delay in {"ck_out": 590, "dll_clk": 700, "rep_in": 707, "padp": 1223, "fbr": 1422}.items():
        data[name] = square(time_axis, starts + delay * PS, starts + delay * PS + period / 2)
    data["padn"] = vdd - data["padp"]
    with pytest.raises(plantfit.FitError):
        plantfit.read_band(data, vdd, (2, 3))


def test_first_deck_tries_measure_mode_at_the_operating_point_next(tmp_path, monkeypatch):
    tried = []

    def operating_point(deck, folder, name, guess):
        meas = next(line for line in deck.splitlines() if line.startswith("Vmeas_held"))
        tried.append(meas)
        if len(tried) == 1:
            raise plantfit.spice.SpiceError("Error: The operating point could not be simulated successfully.")
        return ".nodeset v(x)=0\n"

    monkeypatch.setattr(plantfit.coredeck, "operating_point", operating_point)
    deck, nodesets = plantfit.first_deck(0, "h.spice", "n.spice", 1.2, "", 1e-8, [], tmp_path, 1 / 600e6)
    assert nodesets == ".nodeset v(x)=0\n"
    assert "pwl(0 0 10p 0" in tried[0]
    assert "pwl(0 1.2 " in tried[1] and "pwl(0 1.2 " in deck


def test_first_deck_passes_other_failures_on(tmp_path, monkeypatch):
    def operating_point(deck, folder, name, guess):
        raise plantfit.spice.SpiceError("Error: unknown subckt")

    monkeypatch.setattr(plantfit.coredeck, "operating_point", operating_point)
    with pytest.raises(plantfit.spice.SpiceError, match="subckt"):
        plantfit.first_deck(0, "h.spice", "n.spice", 1.2, "", 1e-8, [], tmp_path, 1 / 600e6)
