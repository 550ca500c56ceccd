Model deck, gate: capture offset of the interval gate behind the channel's pin drivers
.include ../../analog/gate.spice
.option klu

Vvddd vddd 0 {vdd}

* CLK and PHOTON reach their pins as in the channel, each through a kit clock
* buffer from 50 ohm. CLK crosses half supply at its pin near 2, 6, 10 and 14 ns.
Vclock clock_source 0 pulse(0 {vdd} 1.975n 50p 50p 1.95n 4n)
Rclock clock_source clock_drive 50
Xclock_buffer clock_drive 0 0 vddd vddd clk sky130_fd_sc_hd__clkbuf_4
Vphoton photon_source 0 pulse(0 {vdd} 5.975n 50p 50p 1n 100n)
Rphoton photon_source photon_drive 50
Xphoton_buffer photon_drive 0 0 vddd vddd photon sky130_fd_sc_hd__clkbuf_4

* ARM from the controller's output buffer
Varm arm_source 0 pwl(0 0 1n 0 1.05n {vdd})
Xarm_buffer arm_source 0 0 vddd vddd arm sky130_fd_sc_hd__buf_2

* TSTART, TMODE and HOLD low: normal mode
Xgate vddd 0 photon 0 0 clk arm 0 chg run rst start stop gate

* switch drivers in steer and the reset switch, two inverter inputs and 10 fF each
Xchg_load1 chg 0 0 vddd vddd chg_load1 sky130_fd_sc_hd__inv_1
Xchg_load2 chg 0 0 vddd vddd chg_load2 sky130_fd_sc_hd__inv_1
Cchg_wire chg 0 10f
Xrun_load1 run 0 0 vddd vddd run_load1 sky130_fd_sc_hd__inv_1
Xrun_load2 run 0 0 vddd vddd run_load2 sky130_fd_sc_hd__inv_1
Crun_wire run 0 10f
Xrst_load1 rst 0 0 vddd vddd rst_load1 sky130_fd_sc_hd__inv_1
Xrst_load2 rst 0 0 vddd vddd rst_load2 sky130_fd_sc_hd__inv_1
Crst_wire rst 0 10f

* START and STOP into the controller's input bridges
Cstart_wire start 0 10f
Cstop_wire stop 0 10f

.save v(clk) v(photon) v(chg)

.control
let half = @vvddd[dc] / 2
let swing = @vvddd[dc]
let edge = 6e-9
let lo = -0.3e-9
let hi = 0.3e-9
let step = 0

* Bisect the photon's delay against the 6 ns edge: lo is always captured by it,
* so CHG has ended by 11.5 ns, and hi never is, so CHG is still high then.
while step < 7
  let x = (lo + hi) / 2
  let delay = edge - 2.5e-11 + x
  alter @vphoton[pulse] = [ 0 $&swing $&delay 5e-11 5e-11 1e-9 1e-7 ]
  tran 20p 11.6n
  meas tran clk_edge when v(clk)=$&half rise=2
  meas tran photon_edge when v(photon)=$&half rise=1
  meas tran chg_before find v(chg) at=9.5n
  meas tran chg_after find v(chg) at=11.5n
  let pin_offset = photon_edge - clk_edge - x
  set pin_offset = "$&pin_offset"
  if chg_before < half
    echo "error: CHG was low before the stop edge"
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
echo "result capture_offset_ns $&offset"
.endc
.end
