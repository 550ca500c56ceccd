* comp: preamp, push-pull gain stage with switched hysteresis current, output inverter

.subckt comp VDDA VSS INP INN VBN CMP RST

* bias leg, two VBN units into the pMOS diode (6.25 uA)
XMNB1 pbias VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ rundown unit copy
XMNB2 pbias VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ rundown unit copy
XMPB pbias pbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 1.6 uA/um, long to match the tail

* tail, two units (12.5 uA)
XMPT1 preamp_tail pbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ Vdsat near 0.2 V
XMPT2 preamp_tail pbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* preamp
XM1 pre_p INP preamp_tail VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ 0.3 uA/um, gm/ID 13, low vt leaves the tail 0.5 V at ss_cold
XM2 pre_n INN preamp_tail VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3 pre_p pre_p VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ diode load, 2 uA/um, holds pre_p near 0.7 V
XM4 pre_n pre_n VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* gain stage, both branches copied 1:2
XM5 fold pre_p VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM6 outb pre_n VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM7 fold fold VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ 1.6 uA/um, L 1 for output resistance at outb
XM8 outb fold VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* hysteresis: 0.4 uA steered into the preamp load on the side that holds the present state
XMH hyst pbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 1/16 of the bias diode, 0.4 uA sets 2 x 5 mV over gm 83 uS
XMHN pre_n outb hyst VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ on while CMP is high
XMHP pre_p CMP hyst VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ on while CMP is low

* output inverter
XM15 CMP outb VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58   $ drives the synchroniser's D input
XM16 CMP outb VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08

* state clear: CMP held low while the reset switch is closed. CAP then sits at VREF, inside
* the hysteresis, so an overflow or RST_N in mid-rundown left CMP high and the next charge
* saw no comparator edge, whose kickback moved that rundown by 0.11 LSB (recovery bench).
XMCLR CMP RST VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ outdrives XM15 until the latch flips

.ends comp
