import argparse
import math
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from measurement.figures import gain_db, rising_edges, tone_amplitude, tuning_loss_db, values_before
from measurement.spice_output import MeasurementError, read_figures, read_table

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = 915e6
CODES = 32

# SEQUENCE
RESET_RELEASE = 20e-9
CLOCK_PERIOD = 20e-9
CLEAR_CYCLES = 16
CODE_CYCLES = 6
SEARCH_CYCLES = CLEAR_CYCLES + CODES * CODE_CYCLES
DONE_EXPECTED = RESET_RELEASE + SEARCH_CYCLES * CLOCK_PERIOD
TONE_OFF = DONE_EXPECTED + 40e-9
# The gain can read high for about 0.2 us after done. From 0.3 to 1.8 us it moves by 0.04 dB at a 7.5 ps
# step, while at 15 ps and more it rises slowly by 0.1 to 0.2 dB, so this window never flatters it.
RECEIVE_DELAY = 0.3e-6
RECEIVE_WINDOW = 100e-9
# room for done a few ns late
STOP_MARGIN = 20e-9

# TONE
# The tone is chosen for each step near 915 MHz, so that each code samples the valley node's ripple at twice
# the carrier a scattered fraction of a ripple period after the code before (SLIP_WINDOWS). A tone whose
# pre-warped ripple slips by nearly a whole period, or half of one, shows every code the same phase or two.
# At 30 ps the nearest such tone lies 1.15 MHz off, so the span is 2 MHz.
SLIP_WINDOWS = ((0.33, 0.42), (0.58, 0.67))
TONE_SPAN = 2e6
TONE_RESOLUTION = 5e3
# Trapezoidal integration at step h answers a tone at w as the circuit answers (2/h) tan(wh/2), so the deck's
# tones are pre-warped by the inverse and every resonance keeps its detuning from the tone. At 50 ps a sampled
# trough misses the true one by 1 % of the tone, so the bench runs at 15 ps, where halving the step leaves the
# final code and the held best's leads in place.
STEP = 15e-12

# the step stalls at a falling edge of the clock gate with the default, at 7.5 ps also with 1e-15
CHARGE_TOLERANCE = 1e-16

# Tighten vntol: the detector's follower gates float, and each time point leaves them the Newton error that
# ngspice's default of 1 uV allows; at 15 ps that added up to -4 to -18 mV over a search.
VOLTAGE_TOLERANCE = 1e-9

EMF_AMPLITUDE = 1e-3
# 200 mV peak on each antenna terminal at the best code, tt
TONE_AMPLITUDE = 29e-6

# compares whose margin is printed
LAST_CODES = 4
# levels read this long before each compare clock edge, clear of the comparator's kickback
LEVEL_LEAD = 1e-9


def ripple_slip(frequency, step):
    """Fraction of a period by which the ripple at twice the pre-warped tone moves from one code to the next."""
    periods = 2 * simulated_frequency(frequency, step) * CODE_CYCLES * CLOCK_PERIOD
    return periods - math.floor(periods)


def tone_frequency(step):
    """Tone nearest 915 MHz whose ripple slip at this step lies in one of SLIP_WINDOWS."""
    count = round(TONE_SPAN / TONE_RESOLUTION)
    for offset in sorted(range(-count, count + 1), key=lambda index: (abs(index), index)):
        frequency = FREQUENCY + offset * TONE_RESOLUTION
        slip = ripple_slip(frequency, step)
        if any(low <= slip <= high for low, high in SLIP_WINDOWS):
            return frequency
    raise ValueError(f"no tone within {TONE_SPAN / 1e6:g} MHz of 915 MHz slips inside the windows at {step:g} s")


def deck_tone(step):
    """Frequency that the deck's tones run at: the tone chosen for the step, pre-warped for it."""
    return simulated_frequency(tone_frequency(step), step)


def simulated_frequency(frequency, step):
    """Tone frequency that a fixed-step trapezoidal transient must run for the circuit to see frequency."""
    if frequency <= 0 or step <= 0:
        raise ValueError("frequency and step must be positive")
    return math.atan(math.pi * frequency * step) / (math.pi * step)


def stop_time(receive_delay=RECEIVE_DELAY, tail=0.0):
    return DONE_EXPECTED + receive_delay + RECEIVE_WINDOW + tail + STOP_MARGIN


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"system: {name} is not set; run this bench through signoff")
    return value


def run_ngspice(deck, folder, name):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"system: ngspice failed in {name}, see {folder / (name + '.log')}")
    return result.stdout


def includes():
    return "\n".join([
        f".include {environment('SIGNOFF_HEADER')}",
        f".include {environment('SIGNOFF_NETLIST')}",
        f".include {ROOT / 'benches' / 'bench_parts.spice'}",
        f".include {ROOT / 'spice' / 'maeboostlna.spice'}",
    ])


def search_deck(step=STEP, stop=None, charge_tolerance=CHARGE_TOLERANCE):
    stop = stop_time() if stop is None else stop
    tone = deck_tone(step)
    return f"""* system: search and receive with the logic
{includes()}
.param r_antenna=20

* ANTENNA
* receive tone only after the search
vemf emf ant_n dc 0 sin(0 {EMF_AMPLITUDE} {tone} {TONE_OFF})
rantenna emf antenna_loss {{r_antenna}}
lantenna antenna_loss ant_p 124n
xrectifier ant_p ant_n bench_rectifier

* TRANSMITTER TONE
* differential current through 1 M, on during the search only
btone ant_n ant_p i = {TONE_AMPLITUDE} * sin(2 * 3.141592653589793 * {tone} * time) * (time < {TONE_OFF})
rtone ant_p ant_n 1meg

* RECEIVER
xdut ant_p ant_n out_p out_n iref code0 code1 code2 code3 code4 enable sample_a sample_b compare_clock q
+ clock clock_enable clock_gated vdd 0 maeboostlna
xload out_p out_n vdd bench_load
xnext_stage out_p out_n bench_next_stage
xreference iref vdd bench_reference
vdd vdd 0 {{vdd}}

* LOGIC CLOCK AND RESET
* 50 MHz through 50 ohm with 200 ps edges
vclock clock_source 0 pulse(0 {{vdd}} 5n 200p 200p 9.8n 20n)
rclock clock_source clock 50
* reset_n falls after the start, because d_cosim sees no edge in a level held from time 0
vreset reset_source 0 pwl(0 {{vdd}} 2n {{vdd}} 2.2n 0 {RESET_RELEASE} 0 {RESET_RELEASE + 200e-12} {{vdd}})
rreset reset_source reset_n 50

* SEARCH LOGIC
.include {ROOT / "build" / "rtl" / "tune_search.spice"}
* one threshold, because an unknown state between two would give the logic two rising edges per clock
.model to_logic adc_bridge in_low={{0.5 * vdd}} in_high={{0.5 * vdd}} rise_delay=10p fall_delay=10p
.model from_logic dac_bridge out_low=0 out_high={{vdd}} t_rise=100p t_fall=100p
abridge_in [clock_gated reset_n q] [logic_clock logic_reset_n logic_q] to_logic
alogic [logic_clock logic_reset_n logic_q]
+ [logic_b4 logic_b3 logic_b2 logic_b1 logic_b0 logic_en logic_sample_a logic_sample_b logic_compare logic_done logic_clock_enable]
+ tune_search
abridge_out [logic_b4 logic_b3 logic_b2 logic_b1 logic_b0 logic_en logic_sample_a logic_sample_b logic_compare logic_done logic_clock_enable]
+ [code4 code3 code2 code1 code0 enable sample_a sample_b compare_clock done clock_enable] from_logic

.option chgtol={charge_tolerance} vntol={VOLTAGE_TOLERANCE}

.control
set num_threads=1
save v(out_p) v(out_n) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(compare_clock)
+ v(sample_a) v(sample_b) v(xdut.hold_a) v(xdut.hold_b)
tran {step} {stop} 0 {step}
let half_supply = @vdd[dc] / 2
meas tran done_time when v(done)=half_supply rise=1
meas tran final_bit0 find v(code0) at={stop - 1e-9}
meas tran final_bit1 find v(code1) at={stop - 1e-9}
meas tran final_bit2 find v(code2) at={stop - 1e-9}
meas tran final_bit3 find v(code3) at={stop - 1e-9}
meas tran final_bit4 find v(code4) at={stop - 1e-9}
let out = v(out_p) - v(out_n)
set wr_singlescale
set wr_vecnames
wrdata receive.txt out
let compare = v(compare_clock)
let line_a = v(sample_a)
let line_b = v(sample_b)
let level_a = v(xdut.hold_a)
let level_b = v(xdut.hold_b)
wrdata levels.txt compare line_a line_b level_a level_b
echo "supply_v = $&half_supply"
rusage all
.endc
.end
"""


def sweep_deck():
    """The gain bench's search over every code, at this corner."""
    title, *body = (ROOT / "benches" / "gain.sp").read_text().splitlines()
    body = [line for line in body if not line.startswith(".include spice/") and not line.startswith(".include benches/bench_parts")]
    body = [line.replace(".include benches/", f".include {ROOT / 'benches'}/") for line in body]
    return "\n".join([title, includes(), *body]) + "\n"


def final_code(figures):
    threshold = figures["supply_v"]
    bits = [figures[f"final_bit{bit}"] > threshold for bit in range(5)]
    return sum(int(bit) << index for index, bit in enumerate(bits))


def search_leads(table, supply):
    """The hold that each code was sampled into (0 for hold_a, 1 for hold_b), and its level less the other
    hold's at its compare. The lead is positive where the other hold, which carries the best so far, holds the
    stronger (lower) level."""
    threshold = supply / 2
    time = table["time"]
    edges = rising_edges(time, table["compare"], threshold)
    if edges.size != CODES:
        raise MeasurementError(f"{edges.size} compare clock edges, not the {CODES} of a whole search")
    falls = [rising_edges(time, -table[name], -threshold) for name in ("line_a", "line_b")]
    holds = []
    for edge in edges:
        last = [fall[fall < edge].max() if np.any(fall < edge) else -np.inf for fall in falls]
        if not np.all(np.isfinite(last)):
            raise MeasurementError(f"a hold was never sampled before the compare at {edge * 1e6:.3f} us")
        holds.append(int(np.argmax(last)))
    levels = [values_before(time, table[name], edges, LEVEL_LEAD) for name in ("level_a", "level_b")]
    leads = np.array([levels[hold][index] - levels[1 - hold][index] for index, hold in enumerate(holds)])
    return np.array(holds), leads


def final_take(holds, final):
    """Last code taken, from the holds that the codes were sampled into and the search's final code.

    A code is taken where the next code goes into the other hold. Code 31's take shows only in the final code.
    """
    # the first clear leaves code 0 as the best, whether or not code 0's own compare takes it again
    taken = [0] + [code for code in range(CODES - 1) if holds[code + 1] != holds[code]]
    if final == CODES - 1:
        taken.append(final)
    if taken[-1] != final:
        raise MeasurementError(f"the holds leave code {taken[-1]} best, but the search ended on code {final}")
    return taken[-1]


def receive_gains(table, done_time, receive_delay, tail, frequency):
    """Receive gain in each window from the bench's delay to the end of the tail, every 100 ns."""
    gains = {}
    delay = receive_delay
    while delay <= receive_delay + tail + 1e-12:
        start = done_time + delay
        amplitude = tone_amplitude(table["time"], table["out"], frequency, start, start + RECEIVE_WINDOW)
        gains[round(delay * 1e9)] = float(gain_db(amplitude, EMF_AMPLITUDE))
        delay += 100e-9
    return gains


def corner_environment(corner, folder):
    """Kit models and blocks of one locked corner, for runs outside signoff."""
    sys.path.insert(0, str(ROOT / "scripts"))
    import run_block

    configuration = tomllib.loads((ROOT / "signoff" / "maeboostlna.toml").read_text())
    libraries = [os.path.expandvars(library) for library in configuration["spice"]["include"]]
    header = run_block.corner_header(run_block.corner_settings(corner)) + [f".include {library}" for library in libraries]
    (folder / "header.spice").write_text("\n".join(header) + "\n")
    (folder / "netlist.spice").write_text("\n".join(f".include {path}" for path in run_block.block_files()) + "\n")
    os.environ.update(SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "netlist.spice"))


def main():
    parser = argparse.ArgumentParser(description="search and receive transient of the whole circuit")
    parser.add_argument("--step", type=float, default=STEP, help="time step in s, for the step convergence run")
    parser.add_argument("--charge-tolerance", type=float, default=CHARGE_TOLERANCE, help="chgtol, 1e-16 at 7.5 ps")
    parser.add_argument("--tail", type=float, default=0.0, help="extra receive time in s, with the gain every 100 ns")
    parser.add_argument("--corner", help="locked corner, for a run outside signoff")
    parser.add_argument("--out", help="run folder outside signoff")
    arguments = parser.parse_args()

    if arguments.corner:
        folder = Path(arguments.out or ROOT / "build" / "system" / arguments.corner).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        corner_environment(arguments.corner, folder)
    else:
        folder = Path(environment("SIGNOFF_DIR"))
        folder.mkdir(parents=True, exist_ok=True)

    sweep = read_figures(run_ngspice(sweep_deck(), folder, "sweep"), [f"gain_code{code}" for code in range(CODES)])
    gains = [sweep[f"gain_code{code}"] for code in range(CODES)]

    output = run_ngspice(search_deck(arguments.step, stop_time(tail=arguments.tail), arguments.charge_tolerance), folder, "search")
    names = ["supply_v"] + [f"final_bit{bit}" for bit in range(5)]
    figures = read_figures(output, names)
    code = final_code(figures)
    print(f"final_code = {code}")
    print(f"tuning_loss_db = {tuning_loss_db(gains, code):.4f}")
    holds, leads = search_leads(
        read_table(folder / "levels.txt", ["time", "compare", "line_a", "line_b", "level_a", "level_b"]),
        figures["supply_v"] * 2,
    )
    for last in range(CODES - LAST_CODES, CODES):
        print(f"lead_mv_code{last} = {leads[last] * 1e3:.2f}")
    taken = final_take(holds, code)
    if taken < CODES - 1:
        print(f"best_lead_min_mv = {leads[taken + 1:].min() * 1e3:.2f}")
    else:
        print("the search ended on code 31, so no code was compared with the final best", file=sys.stderr)

    try:
        done_time = read_figures(output, ["done_time"])["done_time"]
    except MeasurementError:
        print("done never rose, so no receive gain is printed", file=sys.stderr)
        return
    print(f"done_time_us = {done_time * 1e6:.4f}")
    if done_time + RECEIVE_DELAY < TONE_OFF + 200e-9:
        raise MeasurementError(f"done rose at {done_time * 1e6:.3f} us, so the receive window would hold the transmitter tone")
    table = read_table(folder / "receive.txt", ["time", "out"])
    frequency = deck_tone(arguments.step)
    gains_after = receive_gains(table, done_time, RECEIVE_DELAY, arguments.tail, frequency)
    print(f"rx_gain_db = {gains_after[round(RECEIVE_DELAY * 1e9)]:.4f}")
    if arguments.tail > 0:
        for delay, gain in gains_after.items():
            print(f"rx_gain_db_after_{delay}ns = {gain:.4f}")


if __name__ == "__main__":
    main()
