Pigmet OTA common-mode start-up
.control
set num_threads=1
.endc

.param vdd=1.8

* supply, bias and references ramp together from zero
vsup vdd 0 pwl(0 0 1u {vdd})
ibias 0 ib pwl(0 0 1u 10u)
vvcm vcmsrc 0 pwl(0 0 1u 0.8)
vvcmi vcmisrc 0 pwl(0 0 1u 0.5)
rvcm vcmsrc vcm 50
rvcmi vcmisrc vcmi 50

* non-overlapping phases, 20 MHz, 1 ns gaps
vph1 ph1src 0 pulse(0 {vdd} 0.5n 0.5n 0.5n 23n 50n)
vph2 ph2src 0 pulse(0 {vdd} 25.5n 0.5n 0.5n 23n 50n)
rph1 ph1src ph1 50
rph2 ph2src ph2 50

xota vdd 0 sump sumn outp outn vcm ib ph1 ph2 pigmet_ota

* amplify network, C2 in feedback and C1 to the reference
xc2p outp sumn sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
xc2n outn sump sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
xc1p sump refp sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
xc1n sumn refn sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
rrefp refp vcm 50
rrefn refn vcm 50

* top-plate reset in phase 1, as in the converter
xswp sump ph1 vcmi 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
xswn sumn ph1 vcmi 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58

* comparator, switch and wire load
xlp outp 0 sky130_fd_pr__cap_mim_m3_1 W=12.3 L=12.3
xln outn 0 sky130_fd_pr__cap_mim_m3_1 W=12.3 L=12.3

.save v(outp) v(outn) v(vcm) v(vdd) v(xota.cmctrl) v(ib) v(sump) v(sumn)
.control
tran 0.1n 2.02u 0 0.5n uic

* sample in the non-overlap gap at 2 us
let vop = -1
let von = -1
let vref = -1
meas tran vop find v(outp) at=2u
meas tran von find v(outn) at=2u
meas tran vref find v(vcm) at=2u
if (vop > 0) & (von > 0) & (vref > 0.7)
  let cm_error_mv = abs(1000*((vop+von)/2 - vref))
  echo "cm_error_mv = $&cm_error_mv"
else
  echo "error: outputs not measured at 2 us"
end
.endc
.end
