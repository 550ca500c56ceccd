Model deck, core: CAP against the interval through the gate, held at its peak, then one whole rundown
.include ../../analog/gate.spice

* KLU gives the same waveforms as the default solver, in about half the time
.option klu

* supplies, reference current and VREF as in the channel
Vvdda vdda 0 {vdd}
Vvddd vddd 0 {vdd}
Iiref vdda iref 12.5u
.include ../vref.inc

* CLK and PHOTON through the channel's pin drivers. The clock source's fourth edge
* crosses half supply at 13.025 ns and stops the charge, and one more edge follows.
* The photon is set from the control block, one interval ahead of that edge.
Vclock clock_source 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n 5)
Rclock clock_source clock_drive 50
Xclock_buffer clock_drive 0 0 vddd vddd clk sky130_fd_sc_hd__clkbuf_4
Vphoton photon_source 0 pwl(0 0 7n 0 7.05n {vdd} 8n {vdd} 8.05n 0)
Rphoton photon_source photon_drive 50
Xphoton_buffer photon_drive 0 0 vddd vddd photon sky130_fd_sc_hd__clkbuf_4

* ARM clears the gate until 2 ns. HOLD high keeps RUN low after STOP, so CAP
* holds its peak, as the test mode does; the control block drops it for the rundown.
Varm arm_source 0 pwl(0 0 2n 0 2.05n {vdd})
Xarm_buffer arm_source 0 0 vddd vddd arm sky130_fd_sc_hd__buf_2
Vhold hold_source 0 {vdd}
Xhold_buffer hold_source 0 0 vddd vddd hold sky130_fd_sc_hd__buf_2

* the channel less its controller
Xgate vddd 0 photon 0 0 clk arm hold chg run rst start stop gate
Xcore vdda 0 iref chg run cap vbn vbnc core
Xreset vdda 0 cap vref rst 0 vbn atest rstmux
Xcomp vdda 0 cap vref vbn cmp rst comp

* loads as in the channel
Cwire_cmp cmp 0 15f
Cwire_start start 0 10f
Cwire_stop stop 0 10f
Cload_atest atest 0 2p
Cpad_atest atest 0 20f   $ route to the ATEST pad, outside the block
Cload_vbn vbn 0 50f
Cload_vbnc vbnc 0 50f

* Known charge for the capacitance on CAP: 100 uA for 6.0 ns from 18 ns, after the
* charge has ended. Only the first run goes on long enough to see it.
Ical 0 cap pulse(0 100u 18n 100p 100p 5.9n 200n 1)

.save v(clk) v(photon) v(chg) v(run) v(cmp) v(cap) v(vref) v(vdda)

.control
let swing = @vvdda[dc]
let half = swing / 2
let edge = 13.025n
let rise = 50p

* One charge run every 250 ps from 4.2 to 7.95 ns. On the 125 ps grid (model bench at tt,
* 2026-12-20) the held levels stayed within 0.24 mV of a line, 0.03 LSB, and every other
* point interpolated the rest within 0.14 mV, so the finer grid only doubled the time.
let count = 16
let intervals = 4.2n + 0.25n * vector(count)

* charge runs, CAP held
let k = 0
while k < count
  let now = intervals[k]
  let t0 = edge - now - rise / 2
  let t1 = t0 + rise
  let t2 = t0 + 1n
  let t3 = t2 + rise
  alter @vphoton[pwl] = [ 0 0 $&t0 0 $&t1 $&swing $&t2 $&swing $&t3 0 ]
  if k = 0
    tran 10p 26n 0 250p
  else
    tran 10p 16.6n 0 250p
  end
  let u = v(cap) - v(vref)
  meas tran photon_at when v(photon)=$&half rise=1
  meas tran stop_edge when v(clk)=$&half rise=4
  meas tran chg_rise when v(chg)=$&half rise=1
  meas tran chg_fall when v(chg)=$&half fall=1
  let hold_at = stop_edge + 3n
  meas tran held find u at=$&hold_at
  let scheduled_ns = now * 1e9
  let interval_ns = (stop_edge - photon_at) * 1e9
  let rise_ns = (chg_rise - photon_at) * 1e9
  let fall_ns = (chg_fall - stop_edge) * 1e9
  let held_mv = held * 1e3
  echo "charge_point $&scheduled_ns $&interval_ns $&rise_ns $&fall_ns $&held_mv"
  if k = 0
    meas tran before find u at=17.9n
    meas tran after find u at=25.9n
    let step_mv = (after - before) * 1e3
    echo "result known_charge_step_mv $&step_mv"
  end
  setplot const
  destroy all
  let k = k + 1
end

* The rundown after the longest charge, RUN free. CAP's crossing times give its
* slope every 50 mV, and the comparator's own trip is kept for comparison.
alter vhold dc = 0
alter @ical[pulse] = [ 0 0 18n 100p 100p 5.9n 200n 1 ]
tran 10p 320n 0 250p
let u = v(cap) - v(vref)
meas tran photon_at when v(photon)=$&half rise=1
meas tran stop_edge when v(clk)=$&half rise=4
meas tran run_rise when v(run)=$&half rise=1
meas tran start_level find u at=$&run_rise
meas tran cmp_fall when v(cmp)=$&half fall=1 from=$&run_rise
let interval_ns = (stop_edge - photon_at) * 1e9
let run_ns = (run_rise - stop_edge) * 1e9
let start_mv = start_level * 1e3
let cmp_ns = (cmp_fall - stop_edge) * 1e9
echo "result rundown_interval_ns $&interval_ns"
echo "result run_rise_ns $&run_ns"
echo "result run_start_mv $&start_mv"
echo "result cmp_fall_ns $&cmp_ns"
let level = 0.05 * floor((start_level - 0.02) / 0.05)
while level > 0.01
  meas tran crossing when u=$&level fall=1 from=$&run_rise
  let level_mv = level * 1e3
  let crossing_ns = (crossing - stop_edge) * 1e9
  echo "rundown_point $&level_mv $&crossing_ns"
  let level = level - 0.05
end
foreach level 0.025 0.0
  meas tran crossing when u=$level fall=1 from=$&run_rise
  let level_mv = $level * 1e3
  let crossing_ns = (crossing - stop_edge) * 1e9
  echo "rundown_point $&level_mv $&crossing_ns"
end
.endc
.end
