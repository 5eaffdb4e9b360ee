import os
import subprocess
import sys
from pathlib import Path

from measurement.figures import gain_db, tone_amplitude, tuning_loss_db
from measurement.spice_output import MeasurementError, read_figures, read_table

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = 915e6
CODES = 32

# SEQUENCE
RESET_RELEASE = 100e-9
CLOCK_PERIOD = 20e-9
CLEAR_CYCLES = 16
SEARCH_CYCLES = CLEAR_CYCLES + CODES * 10
DONE_EXPECTED = RESET_RELEASE + SEARCH_CYCLES * CLOCK_PERIOD
TONE_OFF = DONE_EXPECTED + 100e-9
# gate bias recovers with 500 k x 1 pF after the last code change
RECEIVE_DELAY = 1.6e-6
RECEIVE_WINDOW = 200e-9
STOP = DONE_EXPECTED + RECEIVE_DELAY + RECEIVE_WINDOW + 100e-9
# trapezoidal integration shifts a resonance by tan(wh/2)/(wh/2): 0.06 % at 15 ps
STEP = 15e-12

EMF_AMPLITUDE = 1e-3
# 200 mV peak on each antenna terminal at the best code, tt
TONE_AMPLITUDE = 29e-6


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


def search_deck():
    return f"""* system: search and receive with the logic
{includes()}
.param r_antenna=20

* ANTENNA
* receive tone only after the search
vemf emf ant_n dc 0 sin(0 {EMF_AMPLITUDE} {FREQUENCY} {TONE_OFF})
rantenna emf antenna_loss {{r_antenna}}
lantenna antenna_loss ant_p 124n
xrectifier ant_p ant_n bench_rectifier

* TRANSMITTER TONE
* differential current through 1 M, on during the search only
btone ant_n ant_p i = {TONE_AMPLITUDE} * sin(2 * 3.141592653589793 * {FREQUENCY} * time) * (time < {TONE_OFF})
rtone ant_p ant_n 1meg

* RECEIVER
xdut ant_p ant_n out_p out_n iref code0 code1 code2 code3 code4 enable reset take compare_clock swap q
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
+ [logic_b4 logic_b3 logic_b2 logic_b1 logic_b0 logic_en logic_rst logic_take logic_compare logic_swap logic_done logic_clock_enable]
+ tune_search
abridge_out [logic_b4 logic_b3 logic_b2 logic_b1 logic_b0 logic_en logic_rst logic_take logic_compare logic_swap logic_done logic_clock_enable]
+ [code4 code3 code2 code1 code0 enable reset take compare_clock swap done clock_enable] from_logic

* tighter charge tolerance, because the default stalls the step at a falling edge of the clock gate
.option chgtol=1e-15

.control
set num_threads=1
save v(out_p) v(out_n) v(done) v(code0) v(code1) v(code2) v(code3) v(code4)
tran {STEP} {STOP} 0 {STEP}
let half_supply = @vdd[dc] / 2
meas tran done_time when v(done)=half_supply rise=1
meas tran final_bit0 find v(code0) at={STOP - 1e-9}
meas tran final_bit1 find v(code1) at={STOP - 1e-9}
meas tran final_bit2 find v(code2) at={STOP - 1e-9}
meas tran final_bit3 find v(code3) at={STOP - 1e-9}
meas tran final_bit4 find v(code4) at={STOP - 1e-9}
let out = v(out_p) - v(out_n)
set wr_singlescale
set wr_vecnames
wrdata receive.txt out
echo "supply_v = $&half_supply"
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


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    folder.mkdir(parents=True, exist_ok=True)

    sweep = read_figures(run_ngspice(sweep_deck(), folder, "sweep"), [f"gain_code{code}" for code in range(CODES)])
    gains = [sweep[f"gain_code{code}"] for code in range(CODES)]

    output = run_ngspice(search_deck(), folder, "search")
    names = ["supply_v"] + [f"final_bit{bit}" for bit in range(5)]
    figures = read_figures(output, names)
    code = final_code(figures)
    print(f"final_code = {code}")
    print(f"tuning_loss_db = {tuning_loss_db(gains, code):.4f}")

    try:
        done_time = read_figures(output, ["done_time"])["done_time"]
    except MeasurementError:
        print("done never rose, so no receive gain is printed", file=sys.stderr)
        return
    print(f"done_time_us = {done_time * 1e6:.4f}")
    start = done_time + RECEIVE_DELAY
    if start < TONE_OFF + 200e-9:
        raise MeasurementError(f"done rose at {done_time * 1e6:.3f} us, so the receive window would hold the transmitter tone")
    table = read_table(folder / "receive.txt", ["time", "out"])
    amplitude = tone_amplitude(table["time"], table["out"], FREQUENCY, start, start + RECEIVE_WINDOW)
    print(f"rx_gain_db = {gain_db(amplitude, EMF_AMPLITUDE):.4f}")


if __name__ == "__main__":
    main()
