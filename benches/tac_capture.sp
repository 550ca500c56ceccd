* tac: capture offset of the drawn macro from its own PHOTON and CLK pins

.include ../analog/tac.spice

vsupply vddd 0 {vdd}
vanalog vdda 0 {vdd}
iiref vdda iref 12.5u
.include vref.inc

* Stimuli through kit buffers, CLK rising at 2, 6, 10 and 14 ns. PHOTON and CLK get the
* same driver so that the bench adds no skew of its own to the capture offset.
vclk clk_source 0 pulse(0 {vdd} 1.97n 60p 60p 1.94n 4n)
vphoton photon_source 0 pulse(0 {vdd} 5.97n 60p 60p 1n 100n)
varm arm_source 0 pwl(0 0 1n 0 1.06n {vdd})
xclk_driver clk_source 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2
xphoton_driver photon_source 0 0 vddd vddd photon sky130_fd_sc_hd__buf_2
xarm_driver arm_source 0 0 vddd vddd arm sky130_fd_sc_hd__buf_1

* TEST, TSTART, TMODE and HOLD tied low: normal mode. CHG, RUN and RST drive the macro's
* own core, reset switch and comparator.
xdut vdda vddd 0 iref vref vbn vbnc 0 atest photon 0 0 clk arm 0 start stop cmp tac
cpad_atest atest 0 20f

* controller synchronisers and the top level's wire loads
xstart_sync clk start arm 0 0 vddd vddd start_sync sky130_fd_sc_hd__dfrtp_1
xstop_sync clk stop arm 0 0 vddd vddd stop_sync sky130_fd_sc_hd__dfrtp_1
xcmp_sync clk cmp arm 0 0 vddd vddd cmp_sync sky130_fd_sc_hd__dfrtp_1
cwire_cmp cmp 0 15f
cwire_start start 0 10f
cwire_stop stop 0 10f

.save v(clk) v(photon) v(xdut.chg)

.control
let half = @vsupply[dc] / 2
let swing = @vsupply[dc]
let edge = 6e-9
let lo = -0.3e-9
let hi = 0.3e-9
let step = 0

* Bisect the photon delay. lo is always captured by the 6 ns edge, so CHG has ended by
* 11.5 ns, and hi is always missed, so CHG is still high then. CHG must be high at 9.5 ns
* in every run. Each plot is destroyed after use, so a failed measure finds no stale
* value and stops the run. Each run goes 0.1 ns past its last measure, because ngspice
* can stop a hair short of its end time and then fails a measure at exactly that time.
* Seven halvings leave 4.7 ps of the 0.6 ns bracket, against the row's 150 ps window;
* each run holds the whole macro, so the gate bench's nine halvings and CHG widths are
* left to the gate's own rows.
set sound = 1
while step < 7
  let x = (lo + hi) / 2
  let delay = edge - 3e-11 + x
  alter @vphoton[pulse] = [ 0 $&swing $&delay 6e-11 6e-11 1e-9 1e-7 ]
  tran 20p 11.6n
  meas tran clk_edge when v(clk)=$&half rise=2
  meas tran photon_edge when v(photon)=$&half rise=1
  meas tran chg_before find v(xdut.chg) at=9.5n
  meas tran chg_after find v(xdut.chg) at=11.5n
  let pin_offset = photon_edge - clk_edge - x
  set pin_offset = "$&pin_offset"
  if chg_before < half
    set sound = 0
  end
  if chg_after < half
    set captured = 1
  else
    set captured = 0
  end
  setplot const
  destroy all
  if $captured = 1
    let lo = x
  else
    let hi = x
  end
  let step = step + 1
end

let boundary = (lo + hi) / 2
let offset = -(boundary + $pin_offset) * 1e9
* a boundary at either end of the bracket lies outside it
let outside = (lo lt -0.29e-9) | (hi gt 0.29e-9)
if outside
  set sound = 0
end
if $sound = 1
  echo "capture_offset_ns = $&offset"
else
  echo "no capture offset: CHG missing before the stop edge, or the boundary outside the bracket"
end

.endc

.end
