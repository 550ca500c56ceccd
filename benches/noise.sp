noise bench: comparator, charge and rundown source noise on CAP, for the timing noise estimate
.include ../analog/core.spice
.include ../analog/rstmux.spice
.include ../analog/comp.spice

* supplies and reference current
Vdda vdda 0 {vdd}
Iref vdda iref 12.5u

* VREF, and bench resistors that are noiseless
.include vref.inc

* static logic levels, set from the control block
Vchg chg_src 0 0
Rchg chg_src chg 1k noisy=0
Vrun run_src 0 0
Rrun run_src run 1k noisy=0
Vrst rst_src 0 0
Rrst rst_src rst 1k noisy=0
Vtest test_src 0 0
Rtest test_src test 1k noisy=0

* CAP held by a source whose current is sensed (1 V/A at isense). Lhold is a
* short for the noise runs and is raised to 100 H to measure CAP's capacitance.
Vhold hold 0 dc 0.5 ac 1
Vsense hold sense 0
Lhold sense cap 1f
Hsense isense 0 Vsense 1
Iprobe 0 cap dc 0 ac 1

* channel
Xcore vdda 0 iref chg run cap vbn vbnc core
Xreset vdda 0 cap vref rst test vbn atest rstmux
Xcomp vdda 0 cap vref vbn cmp 0 comp

* CMP held by a source, so the hysteresis is held for the comparator's noise run (set below)
Vcmp_hold cmp 0 dc 0

* loads
Ccmp cmp 0 10f
Catest atest 0 2p
Cpad_atest atest 0 20f   $ route to the ATEST pad, outside the block
Cvbn vbn 0 50f
Cvbnc vbnc 0 50f

* temperature of the run, for kT/C
Btemp temp_node 0 v=temper

.control
set wr_singlescale
set wr_vecnames

* supply level for the logic sources, and the temperature
op
let vdd_level = v(vdda)
set vdd_level = $&vdd_level
let temp_c = v(temp_node)
set temp_c = $&temp_c

* idle, charge and rundown currents into CAP at mid swing
alter vhold = 0.75
op
let idle_a = i(vsense)
set idle_a = $&idle_a
alter vchg = $vdd_level
op
let charge_a = $idle_a - i(vsense)
set charge_a = $&charge_a
alter vchg = 0
alter vrun = $vdd_level
op
let rundown_a = i(vsense) - $idle_a
set rundown_a = $&rundown_a
alter vrun = 0

* CAP's capacitance while charging, from its admittance at 10 MHz
alter vchg = $vdd_level
alter lhold = 100
ac lin 1 10meg 10meg
let cap_f = imag(1 / v(cap)) / (2 * pi * 10e6)
set cap_f = $&cap_f
alter lhold = 1f
alter vchg = 0

* comparator, taken at its decision node outb and referred to CAP. The preamp alone has a
* gain of 0.99 (diode loads at the pair's gm), so its output noise out to 10 GHz is no
* input figure. CMP is held high, as it is before the rundown's crossing: the hysteresis
* current stays in pre_n and XMHP's gate stops feeding outb back, which would otherwise
* close a loop of gain near one at the trip. CAP is set where outb sits at mid supply.
alter vcmp_hold = $vdd_level
op
let vref_level = v(vref)
set vref_level = $&vref_level
let outb_mid = $vdd_level / 2
set outb_mid = $&outb_mid

* outb falls as CAP rises. Bisection over 30 mV either side of VREF, 17 halvings to
* 0.5 uV, each an operating point (a DC sweep at that resolution took minutes).
let bound = $vref_level - 0.03
set low = $&bound
let bound = $vref_level + 0.03
set high = $&bound
alter vhold = $low
op
let outb_low = v(xcomp.outb)
set outb_low = $&outb_low
alter vhold = $high
op
let outb_high = v(xcomp.outb)
set outb_high = $&outb_high
let bracketed = ($outb_low gt $outb_mid) & ($outb_high lt $outb_mid)
if bracketed
  let halvings = 0
  set halvings = 0
  while $halvings lt 17
    let middle = ($low + $high) / 2
    set middle = $&middle
    alter vhold = $middle
    op
    let outb_now = v(xcomp.outb)
    if outb_now gt $outb_mid
      set low = $middle
    else
      set high = $middle
    end
    let halvings = $halvings + 1
    set halvings = $&halvings
  end
  let trip = ($low + $high) / 2
  set trip_v = $&trip
  alter vhold = $trip_v
  noise v(xcomp.outb) vhold dec 20 1k 10g
  setplot previous
  wrdata noise_cmp.txt onoise_spectrum inoise_spectrum
  let cmp_trip_mv = ($trip_v - $vref_level) * 1e3
  echo "cmp_trip_mv = $&cmp_trip_mv"
else
  echo "noise bench: outb did not cross mid supply within 30 mV of VREF"
end
alter vcmp_hold = 0

* charge source at both ends of the charge swing
alter vchg = $vdd_level
alter vhold = 0.5
noise v(isense) vhold dec 20 1k 10g
setplot previous
wrdata noise_chg_low.txt onoise_spectrum
alter vhold = 1.05
noise v(isense) vhold dec 20 1k 10g
setplot previous
wrdata noise_chg_high.txt onoise_spectrum
alter vchg = 0

* rundown source at both ends of the rundown
alter vrun = $vdd_level
alter vhold = 1.05
noise v(isense) vhold dec 20 1k 10g
setplot previous
wrdata noise_run_high.txt onoise_spectrum
alter vhold = 0.5
noise v(isense) vhold dec 20 1k 10g
setplot previous
wrdata noise_run_low.txt onoise_spectrum

echo "cap_f = $cap_f" > noise_scalars.txt
echo "charge_a = $charge_a" >> noise_scalars.txt
echo "rundown_a = $rundown_a" >> noise_scalars.txt
echo "temp_c = $temp_c" >> noise_scalars.txt
.endc
.end
