comparator decision time, correctness and hold movement
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
* the comparator has its own source so that its current is read alone
VDDA vdda 0 {vdd}
VDDL vddl 0 {vdd}

* CLOCK, 50 MHZ, 200 PS EDGES, THROUGH 50 OHM AND KIT BUFFERS
VCLK clksource 0 PULSE(0 {vdd} 10n 200p 200p 9.8n 20n)
RCLK clksource clkin 50
XBCLK1 clkin 0 0 vddl vddl clk sky130_fd_sc_hd__buf_2
XBCLK2 clkin 0 0 vddl vddl clkhold sky130_fd_sc_hd__buf_2

* DECISION CASES
* prime (q to 0), then +50, -1, +1, -50 mV twice at common modes 0.3, 0.1 and 0.5 V,
* so that q toggles at every decision
VINP inpsource 0 PWL(
+ 0 0.2750 21n 0.2750 21.2n 0.3250 41n 0.3250 41.2n 0.2995 61n 0.2995 61.2n 0.3005 81n 0.3005
+ 81.2n 0.2750 101n 0.2750 101.2n 0.3250 121n 0.3250 121.2n 0.2995 141n 0.2995 141.2n 0.3005 161n 0.3005
+ 161.2n 0.2750 181n 0.2750 181.2n 0.1250 201n 0.1250 201.2n 0.0995 221n 0.0995 221.2n 0.1005 241n 0.1005
+ 241.2n 0.0750 261n 0.0750 261.2n 0.1250 281n 0.1250 281.2n 0.0995 301n 0.0995 301.2n 0.1005 321n 0.1005
+ 321.2n 0.0750 341n 0.0750 341.2n 0.5250 361n 0.5250 361.2n 0.4995 381n 0.4995 381.2n 0.5005 401n 0.5005
+ 401.2n 0.4750 421n 0.4750 421.2n 0.5250 441n 0.5250 441.2n 0.4995 461n 0.4995 461.2n 0.5005 481n 0.5005
+ 481.2n 0.4750
+ )
VINN innsource 0 PWL(
+ 0 0.3250 21n 0.3250 21.2n 0.2750 41n 0.2750 41.2n 0.3005 61n 0.3005 61.2n 0.2995 81n 0.2995
+ 81.2n 0.3250 101n 0.3250 101.2n 0.2750 121n 0.2750 121.2n 0.3005 141n 0.3005 141.2n 0.2995 161n 0.2995
+ 161.2n 0.3250 181n 0.3250 181.2n 0.0750 201n 0.0750 201.2n 0.1005 221n 0.1005 221.2n 0.0995 241n 0.0995
+ 241.2n 0.1250 261n 0.1250 261.2n 0.0750 281n 0.0750 281.2n 0.1005 301n 0.1005 301.2n 0.0995 321n 0.0995
+ 321.2n 0.1250 341n 0.1250 341.2n 0.4750 361n 0.4750 361.2n 0.5005 381n 0.5005 381.2n 0.4995 401n 0.4995
+ 401.2n 0.5250 421n 0.5250 421.2n 0.4750 441n 0.4750 441.2n 0.5005 461n 0.5005 461.2n 0.4995 481n 0.4995
+ 481.2n 0.5250
+ )
RINP inpsource inp 1k
RINN innsource inn 1k
CINP inp 0 200f
CINN inn 0 200f
XDUT inp inn clk q vdda 0 strongarm
XBQ q 0 0 vddl vddl qout sky130_fd_sc_hd__buf_2
CQOUT qout 0 5f

* FLOATING HOLD CAPACITORS, AS IN THE DETECTOR AND THE TOP LEVEL
* 10 Gohm sets each hold at the operating point and lets it float for 7.5 ms during the run.
* holdn sits 100 mV below holdp, as for a code far from the best; the comparator on them
* runs the same 24 compares as the decision cases.
VHOLDP holdpsource 0 0.35
VHOLDN holdnsource 0 0.25
RHOLDP holdpsource holdp 10G
RHOLDN holdnsource holdn 10G
XCHOLDP holdp 0 sky130_fd_pr__cap_mim_m3_1 W=19.3 L=19.3
XCHOLDN holdn 0 sky130_fd_pr__cap_mim_m3_1 W=19.3 L=19.3
CWHOLDP holdp 0 2.5f
CWHOLDN holdn 0 2.5f
XHOLD holdp holdn clkhold qhold vdda 0 strongarm
XBQHOLD qhold 0 0 vddl vddl qholdout sky130_fd_sc_hd__buf_2

* IDLE, CLK HELD LOW FROM THE START
* its own supply and static inputs at the top of the range, since the clocked
* instances recharge their nodes for tens of nanoseconds after each reset
VDDIDLE vddidle 0 {vdd}
VIDLEP idlep 0 0.5
VIDLEN idlen 0 0.5
XBCLKIDLE 0 0 0 vddl vddl clkidle sky130_fd_sc_hd__buf_2
XIDLE idlep idlen clkidle qidle vddidle 0 strongarm
XBQIDLE qidle 0 0 vddl vddl qidleout sky130_fd_sc_hd__buf_2
* the held SR latch has no input edge, so break its symmetry at the operating point; left there it sat at
* q = qb = 0.63 V and drew 804 nA through the NAND gates
.nodeset v(qidle)=0

.control
set num_threads=1
* tight reltol for the floating holds, as in the detector decks: at 1e-3 the integration error alone
* moves each hold 6 to 10 uV a compare
option reltol=1e-5
save v(clk) v(q) v(vdda) v(holdp) v(holdn) i(vddidle)
tran 5p 505n
let half = v(vdda)[0] / 2

* DECISIONS
let expected = vector(25)
compose expected values 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0
let errors = 0
let worst = 0
let k = 2
while k <= 25
  let tsample = (k - 1) * 20n + 19n
  meas tran qsample find v(q) at=$&tsample
  let bit = qsample gt half
  let index = k - 1
  if bit ne expected[index]
    let errors = errors + 1
  end
  let tstart = (k - 1) * 20n + 5n
  meas tran delay trig v(clk) val=$&half rise=$&k targ v(q) val=$&half td=$&tstart cross=1
  if delay gt worst
    let worst = delay
  end
  let k = k + 1
end
meas tran qfirst find v(q) at=19n
let primed = qfirst lt half
let decision_time_ns = worst * 1e9
echo "decision_errors = $&errors"
echo "decision_primed = $&primed"
echo "decision_time_ns = $&decision_time_ns"

* SUPPLY CURRENT WITH CLK LOW
meas tran idle avg i(vddidle) from=400n to=500n
let idle_current_na = -idle * 1e9
echo "idle_current_na = $&idle_current_na"

* KICKBACK INTO THE HOLDS, FIRST COMPARE
let difference = v(holdp) - v(holdn)
meas tran pbefore find v(holdp) at=9.9n
meas tran nbefore find v(holdn) at=9.9n
meas tran pmax max v(holdp) from=10n to=20n
meas tran nmax max v(holdn) from=10n to=20n
meas tran pmin min v(holdp) from=10n to=20n
meas tran nmin min v(holdn) from=10n to=20n
meas tran dbefore find difference at=9.9n
meas tran dlate find difference at=19.9n
let kick_peak_fc = 750 * max(max(abs(pmax - pbefore), abs(pmin - pbefore)), max(abs(nmax - nbefore), abs(nmin - nbefore)))
let kick_differential_fc = 750 * abs(dlate - dbefore)
echo "kick_peak_fc = $&kick_peak_fc"
echo "kick_differential_fc = $&kick_differential_fc"

* HOLD MOVEMENT OVER 24 COMPARES
* each read 9.9 ns into the reset that follows a compare, just before the next rising edge
let compares = 24
let hold_move_worst_mv = 0
let k = 1
while k <= compares
  let tbefore = (k - 1) * 20n + 9.9n
  let tafter = k * 20n + 9.9n
  meas tran pstep1 find v(holdp) at=$&tbefore
  meas tran pstep2 find v(holdp) at=$&tafter
  meas tran nstep1 find v(holdn) at=$&tbefore
  meas tran nstep2 find v(holdn) at=$&tafter
  let stepmove = max(abs(pstep2 - pstep1), abs(nstep2 - nstep1)) * 1e3
  if stepmove gt hold_move_worst_mv
    let hold_move_worst_mv = stepmove
  end
  let k = k + 1
end
let tend = compares * 20n + 9.9n
meas tran pstart find v(holdp) at=9.9n
meas tran pend find v(holdp) at=$&tend
meas tran nstart find v(holdn) at=9.9n
meas tran nend find v(holdn) at=$&tend
let hold_p_move_mv = (pend - pstart) * 1e3 / compares
let hold_n_move_mv = (nend - nstart) * 1e3 / compares
let hold_gap_kept = (pend - nend) / (pstart - nstart)
echo "hold_p_move_mv = $&hold_p_move_mv"
echo "hold_n_move_mv = $&hold_n_move_mv"
echo "hold_move_worst_mv = $&hold_move_worst_mv"
echo "hold_gap_kept = $&hold_gap_kept"
.endc
.end
