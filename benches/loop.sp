loop bench: A1 loop gain at VGK with its real load (Middlebrook double injection), and A1 headroom
.include ../analog/runsrc.spice
.include ../analog/chgsrc.spice
.include ../analog/steer.spice

Vdda vdda 0 {vdd}
Iref 0 iref 12.5u
Vchg chg_src 0 0
Rchg chg_src chg 1k
Vrun run_src 0 0
Rrun run_src run 1k

* the core, opened at VGK between A1 (vgka) and the cascode gates (vgkb)
Xrunsrc vdda 0 iref leg sn vbn vbnc runsrc
Xchgsrc vdda 0 vbn leg s vgka chgsrc
Xsteer vdda 0 chg run s sn vgkb vbnc cap steer
XCMIM cap 0 sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24

* Wire loads of the drawn core, from signoff extract of 2026-12-20. The loop is opened
* inside the core, so this bench keeps the schematic blocks and repeats the loads.
Cwire_cap cap 0 70f
Cwire_s s 0 128f
Cwire_sn sn 0 26f
Cwire_vgk vgkb 0 84f
Cwire_vbnc vbnc 0 83f
Cwire_leg leg 0 195f

* injection: series voltage from vgkb to vgka, shunt current into vgkb
Vinj vgkb vgka dc 0 ac 0
Iinj 0 vgkb dc 0 ac 0

* CAP held through a large inductor, so the MIM plate stays in the loop
Vcap cap_hold 0 0.75
Lhold cap_hold cap 1meg

.save v(vgka) v(vgkb) i(vinj) v(vdda)

.control
* results live in the const plot, so that every analysis below can reach them
let pm_case = 0
let ugf_case = 0
let vgk_case = 0
let worst_pm = 1000
let worst_ugf = 0
let lowest_vgk = 10
let j = 0
let npts = 0
let frac = 0
let vddv = 0
let margin = 0
let headroom_case = 10
let worst_headroom = 10
op
let vddv = v(vdda)
setplot const

* cases: charging at the bottom and top of the swing, then idle (dump branch)
compose cap_levels values 0.45 1.13 0.75
compose chg_levels values 1 1 0
let k = 0
while k < 3
  alter vcap dc = cap_levels[k]
  alter vchg dc = chg_levels[k] * vddv
  op
  let vgk_case = v(vgka)

  * A1 devices that must stay saturated: |VDS| - |Vdsat| at this operating point
  let headroom_case = 10
  foreach dev xma1 xma2 xmat xma7 xma8 xmna1 xmna2
    let margin = abs(@m.xchgsrc.{$dev}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xchgsrc.{$dev}.msky130_fd_pr__nfet_01v8[vdsat])
    if margin < headroom_case
      let headroom_case = margin
      set case_device = $dev
    end
  end
  foreach dev xma3 xma4 xma5 xma6 xma10 xma11
    let margin = abs(@m.xchgsrc.{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xchgsrc.{$dev}.msky130_fd_pr__pfet_01v8[vdsat])
    if margin < headroom_case
      let headroom_case = margin
      set case_device = $dev
    end
  end
  if headroom_case < worst_headroom
    let worst_headroom = headroom_case
    set worst_device = $case_device
  end

  alter vinj acmag = 1
  alter iinj acmag = 0
  ac dec 40 1k 10g
  set voltage_run = $curplot
  alter vinj acmag = 0
  alter iinj acmag = 1
  ac dec 40 1k 10g
  let ia = i(vinj)
  let tv = -{$voltage_run}.v(vgka) / {$voltage_run}.v(vgkb)
  let ti = ia / (1 - ia)
  let t = (tv * ti - 1) / (tv + ti + 2)
  let tdb = db(t)
  let tph = 180 / pi * cph(t)
  let f = real(frequency)

  * first fall of the loop gain through 0 dB, interpolated in log frequency
  let j = 0
  let npts = length(tdb)
  let ugf_case = 0
  while j < npts - 1
    if tdb[j] >= 0 and tdb[j + 1] < 0
      let frac = tdb[j] / (tdb[j] - tdb[j + 1])
      let ugf_case = f[j] * (f[j + 1] / f[j]) ^ frac
      let pm_case = 180 + tph[j] + frac * (tph[j + 1] - tph[j])
      let j = npts
    end
    let j = j + 1
  end
  setplot const

  if ugf_case = 0
    let pm_case = -1000
  end
  if pm_case < worst_pm
    let worst_pm = pm_case
    let worst_ugf = ugf_case
  end
  if vgk_case < lowest_vgk
    let lowest_vgk = vgk_case
  end
  let k = k + 1
end

let phase_margin_deg = worst_pm
let unity_gain_mhz = worst_ugf / 1e6
let vgk_v = lowest_vgk
let a1_headroom_v = worst_headroom
echo "phase_margin_deg = $&phase_margin_deg"
echo "unity_gain_mhz = $&unity_gain_mhz"
echo "vgk_v = $&vgk_v"
echo "a1_headroom_v = $&a1_headroom_v"
echo "A1 headroom is least at $worst_device"
.endc
