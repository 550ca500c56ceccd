* One conversion of the whole channel, for choosing the long decks' tolerances
.include ../analog/onarampstretch.spice
.include ../benches/stimulus.inc

* Cases, one a run (--at case=N):
*   0  4.2 ns             1  6.0 ns            2  7.8 ns
*   3  6.0 ns and a second photon 2 ns into CHARGE
*   4  6.0 ns and a second photon 100 ns into RUNDOWN
* The stopping clock edge crosses half supply at 53.025 ns, as in the channel
* bench's first slot, and the photon crosses half supply T before it.
.param case=1
.param interval={case == 0 ? 4.2n : case == 2 ? 7.8n : 6.0n}
.param edge=53.025n rise=50p width=1n
.param photon_at={edge-interval}
.param second_at={case == 3 ? photon_at+2n : case == 4 ? edge+100n : edge+400n}
.param stop_at={edge+34*interval+30n}

* photons through a kit buffer; the second one lies past the run's end in cases 0 to 2
Vphoton photon_source 0 pwl(0 0
+ {photon_at-rise/2} 0 {photon_at+rise/2} {vdd} {photon_at+width} {vdd} {photon_at+width+rise} 0
+ {second_at-rise/2} 0 {second_at+rise/2} {vdd} {second_at+width} {vdd} {second_at+width+rise} 0)
Rphoton photon_source photon_drive 50
Xphoton_buffer photon_drive 0 0 vddd vddd photon sky130_fd_sc_hd__clkbuf_4

.tran 10p {stop_at} 0 {max_step}

.control
save v(clk) v(photon) v(xdut.xtac.run) v(xdut.cmp) v(vdda)
run

meas tran supply find v(vdda) at=30n
let half = supply/2
let photon_time = -1
let edge_time = -1
let run_time = -1
let trip_time = -1
meas tran photon_time when v(photon)=$&half rise=1
meas tran run_time when v(xdut.xtac.run)=$&half rise=1
meas tran trip_time when v(xdut.cmp)=$&half fall=1 from=$&run_time
if (photon_time < 0) | (run_time < 0) | (trip_time < run_time)
  echo "error: the conversion left no photon, RUN or trip"
else
  let photon_ns = photon_time*1e9
  let run_ns = run_time*1e9
  let trip_ns = trip_time*1e9
  let rundown_ns = (trip_time - run_time)*1e9
  let end_ns = time[length(time)-1]*1e9
  echo "conversion photon $&photon_ns run $&run_ns trip $&trip_ns rundown $&rundown_ns end $&end_ns"
end
rusage time accept rejected traniter
.endc
.end
