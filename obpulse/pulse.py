from obpulse import measure
from obpulse.characterise import (LOADS, POWER_TABLES, SETTLE_CHECK, SETTLED, STEP, THRESHOLDS, TIMING_TABLES, Arc,
                                  Characteriser, CharError, measure_leakage, pulse_source, settle_time, states, when)
from obpulse.measure import MeasureError
from obpulse.sequential import CLOCK_INDEX

CLOCK_FALL_POWER = "clock_fall_power"


def pulse_deck(bench, point):
    cell = bench.cell
    clock, output = cell.pulse["clock"], cell.outputs[0]
    source, times = pulse_source(0.0, bench.corner.vdd, point.slew, settle_time(point.load))
    probes = [f"v({clock})", f"v({output})", "i(vvdd)"]
    text = bench.deck(f"{cell.name} {clock} to {output} slew {point.slew:g} ns load {point.load:g} pF",
                      {clock: source}, {output: point.load}, f"tran {STEP} {times[-1]:.6g}n", probes)
    return text, times


def measure_pulse(bench, point, result, times, leakage):
    """Both edges of the pulse that a rising clock edge makes, and the energy of each clock edge.
    The rising window holds the whole pulse, so its energy is that of the pulse event."""
    cell, vdd = bench.cell, bench.corner.vdd
    clock, output = cell.pulse["clock"], cell.outputs[0]
    t = result["time"] * 1e9
    vin, vout, supply = result[f"v({clock})"], result[f"v({output})"], -result["i(vvdd)"]
    half = THRESHOLDS["delay"] * vdd
    low, high = THRESHOLDS["slew_low"], THRESHOLDS["slew_high"]
    where = f"{output} at slew {point.slew:g} ns and load {point.load:g} pF"

    # rising clock edge
    start, end = times[1], times[3]
    edge = measure.crossing(t, vin, half, "rise", start, end)
    try:
        rise = measure.crossing(t, vout, half, "rise", start, end)
    except MeasureError:
        raise MeasureError(f"{where} never crosses 50 % after the rising {clock} edge") from None
    try:
        fall = measure.crossing(t, vout, half, "fall", rise, end)
    except MeasureError:
        raise MeasureError(f"{where} rises at {rise:g} ns but does not fall through 50 % "
                           f"before the falling {clock} edge") from None
    try:
        again = measure.crossing(t, vout, half, "rise", fall, end)
    except MeasureError:
        again = None
    if again is not None:
        raise MeasureError(f"{where} pulses again at {again:g} ns while {clock} is high")
    peak = measure.peak(t, vout, rise, fall)[1]
    if peak < high * vdd:
        raise MeasureError(f"{where} peaks at {peak:.3f} V, below the {100 * high:g} % slew threshold")
    if not measure.settled(t, vout, 0.0, SETTLED * vdd, end - SETTLE_CHECK, end):
        raise MeasureError(f"{where} has not returned within {100 * SETTLED:g} % of VSS by {end:g} ns")
    rising = when({clock: 1})
    charge = measure.integral(t, supply, start, end) * 1e-9
    energy = vdd * charge - leakage[rising] * 1e-12 * (end - start) * 1e-9 - point.load * 1e-12 * vdd ** 2
    figures = {
        "cell_rise": rise - edge,
        "rise_transition": measure.slew(t, vout, vdd, "rise", start, end, low, high),
        "cell_fall": fall - edge,
        "fall_transition": measure.slew(t, vout, vdd, "fall", rise, end, low, high),
        "rise_power": energy * 1e12,
    }

    # falling clock edge, which must move no output
    start, end = times[3], times[5]
    peak = measure.peak(t, vout, start, end)[1]
    if peak >= half:
        raise MeasureError(f"{where} pulses to {peak:.3f} V on the falling {clock} edge")
    if not measure.settled(t, vout, 0.0, SETTLED * vdd, end - SETTLE_CHECK, end):
        raise MeasureError(f"{where} has not returned within {100 * SETTLED:g} % of VSS by {end:g} ns")
    falling = when({clock: 0})
    charge = measure.integral(t, supply, start, end) * 1e-9
    energy = vdd * charge - leakage[falling] * 1e-12 * (end - start) * 1e-9
    figures[CLOCK_FALL_POWER] = energy * 1e12
    return figures


class PulseCharacteriser(Characteriser):
    """A pulse generator: two arcs from the rising clock edge, combinational_rise to the output's
    rising edge and combinational_fall to the end of the pulse, measured in the same run."""

    table_names = TIMING_TABLES + POWER_TABLES + (CLOCK_FALL_POWER,)

    def __init__(self, cell, corner, netlist, folder, workers=None):
        if not cell.pulse:
            raise CharError(f"{cell.name} is not a pulse cell")
        super().__init__(cell, corner, netlist, folder, workers)
        self.clock, self.output = cell.pulse["clock"], cell.outputs[0]

    def slew_grid(self, arc):
        return CLOCK_INDEX, ()

    def load_grid(self):
        """The least load and max_capacitance, with the kit's index points between them tried for bends."""
        largest = self.cell.max_capacitance
        if largest <= LOADS[0]:
            raise CharError(f"{self.cell.name}: max_capacitance {largest:g} pF is not above {LOADS[0]:g} pF")
        return [LOADS[0], largest], [load for load in LOADS if LOADS[0] < load < largest - 1e-12]

    def max_transition(self, pin):
        return CLOCK_INDEX[-1]

    def job(self, point):
        return pulse_deck(self.bench, point)

    def measure_point(self, point, result, context, leakage):
        return measure_pulse(self.bench, point, result, context, leakage)

    def leakage(self):
        """DC leakage with the clock low and high; the output must rest low in both."""
        all_states = list(states(self.cell))
        jobs = []
        for index, state in enumerate(all_states):
            sources = {pin: f"DC {self.bench.level(bit):g}" for pin, bit in state.items()}
            probes = ["i(vvdd)", f"v({self.output})"] + [f"i(vpin_{pin})" for pin in state]
            jobs.append((f"leakage_{index}", self.bench.deck(f"{self.cell.name} leakage {when(state)}", sources,
                                                             {}, "op", probes)))
        results = self.batch("leakage", jobs)
        found = {}
        for state, result in zip(all_states, results):
            level = result[f"v({self.output})"][0]
            if abs(level) > SETTLED * self.corner.vdd:
                raise MeasureError(f"{self.output} rests at {level:.3f} V in state {when(state)}, not at VSS")
            found[when(state)] = measure_leakage(self.bench, state, result)
        return found

    def run(self):
        leakage = self.leakage()
        capacitance = self.capacitance()
        arc = Arc(self.output, self.clock, "positive_unate", ((),), "pulse")
        side, index_1, index_2, tables, record = self.arc_tables(arc, leakage)
        common = {"pin": self.output, "related_pin": self.clock, "when": None, "index_1": index_1, "index_2": index_2}
        timing = [{**common, "timing_type": "combinational_rise", "timing_sense": "positive_unate",
                   "cell_rise": tables["cell_rise"], "rise_transition": tables["rise_transition"]},
                  {**common, "timing_type": "combinational_fall", "timing_sense": "negative_unate",
                   "cell_fall": tables["cell_fall"], "fall_transition": tables["fall_transition"]}]

        # the falling clock edge moves no output, so its energy is taken at the least load
        clock_fall = [row[0] for row in tables[CLOCK_FALL_POWER]]
        power = [{**common, "rise_power": tables["rise_power"],
                  "fall_power": [[0.0] * len(index_2) for _ in index_1]},
                 {"pin": self.clock, "related_pin": None, "when": None, "index_1": index_1,
                  "rise_power": [0.0] * len(index_1), "fall_power": clock_fall}]
        bend_record = [{"pin": self.output, "related_pin": self.clock, "side_state": "", "candidates": record}]
        return leakage, capacitance, timing, power, bend_record
