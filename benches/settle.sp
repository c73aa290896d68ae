* Residue settling of the MDAC loop
.control
set num_threads=1
.endc

.param vdd=1.8
* full-scale differential input of the warm-up conversions
.param vfs=0.6

* supplies, references and bias
Vdd VDD 0 {vdd}
Vrefp refp 0 1.10
Rrefp refp VREFP 50
Vrefn refn 0 0.50
Rrefn refn VREFN 50
Vcm cm 0 0.80
Rcm cm VCM 50
Vcmi cmi 0 0.50
Rcmi cmi VCMI 50
Ibias VDD IBIAS 10u

* Warm-up conversions track a full-scale input (one side at 1.1 V, the other at
* 0.5 V) and amplify it with S = +1. The input returns to zero before the last
* track, which leaves the largest amplify step and the largest hold recovery.
Vinp inp 0 PWL(0n {0.8 + vfs/2} 560n {0.8 + vfs/2} 561n 0.8)
Rinp inp VINP 50
Vinn inn 0 PWL(0n {0.8 - vfs/2} 560n {0.8 - vfs/2} 561n 0.8)
Rinn inn VINN 50

* clock, then the last amplify phase and the hold phase after it stretched to 50 ns each
Vclk clk 0 PWL(0n {vdd} 25n {vdd} 25.5n 0 50n 0 50.5n {vdd} 75n {vdd} 75.5n 0 100n 0 100.5n {vdd} 125n {vdd} 125.5n 0 150n 0 150.5n {vdd} 175n {vdd} 175.5n 0 200n 0 200.5n {vdd} 225n {vdd} 225.5n 0 250n 0 250.5n {vdd} 275n {vdd} 275.5n 0 300n 0 300.5n {vdd} 325n {vdd} 325.5n 0 350n 0 350.5n {vdd} 375n {vdd} 375.5n 0 400n 0 400.5n {vdd} 425n {vdd} 425.5n 0 450n 0 450.5n {vdd} 475n {vdd} 475.5n 0 500n 0 500.5n {vdd} 525n {vdd} 525.5n 0 550n 0 550.5n {vdd} 575n {vdd} 575.5n 0 600n 0 600.5n {vdd} 625n {vdd} 625.5n 0 650n 0 650.5n {vdd} 675n {vdd} 675.5n 0 725n 0 725.5n {vdd})
Rclk clk CLK 50

* modes and selects as the logic would send them
Vsample sample 0 PWL(0n {vdd} 25.3n {vdd} 25.8n 0 75.3n 0 75.8n {vdd} 125.3n {vdd} 125.8n 0 175.3n 0 175.8n {vdd} 225.3n {vdd} 225.8n 0 275.3n 0 275.8n {vdd} 325.3n {vdd} 325.8n 0 375.3n 0 375.8n {vdd} 425.3n {vdd} 425.8n 0 475.3n 0 475.8n {vdd} 525.3n {vdd} 525.8n 0 575.3n 0 575.8n {vdd} 625.3n {vdd} 625.8n 0)
Rsample sample SAMPLE 50
Vxfer xfer 0 PWL(0n {vdd} 50.3n {vdd} 50.8n 0 100.3n 0 100.8n {vdd} 150.3n {vdd} 150.8n 0 200.3n 0 200.8n {vdd} 250.3n {vdd} 250.8n 0 300.3n 0 300.8n {vdd} 350.3n {vdd} 350.8n 0 400.3n 0 400.8n {vdd} 450.3n {vdd} 450.8n 0 500.3n 0 500.8n {vdd} 550.3n {vdd} 550.8n 0 600.3n 0 600.8n {vdd} 650.3n {vdd} 650.8n 0)
Rxfer xfer XFER 50
Vselp selp 0 {vdd}
Rselp selp SELP 50
Vselz selz 0 0
Rselz selz SELZ 50
Vseln seln 0 0
Rseln seln SELN 50

* loop under test
Xclock VDD 0 CLK PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB STROBE STROBEB pigmet_clockgen
Xinputp VDD 0 TRACK VINP SMPP pigmet_bootswitch
Xinputn VDD 0 TRACK VINN SMPN pigmet_bootswitch
Xmdac VDD 0 SMPP SMPN SUMP SUMN OUTP OUTN VREFP VREFN VCM VCMI PH1 PH1B PH1E PH1EB
+ PH2 PH2B PH2E PH2EB SAMPLE XFER SELP SELZ SELN TRACK pigmet_mdac
Xota VDD 0 SUMN SUMP OUTP OUTN VCM IBIAS PH1 PH2 pigmet_ota

* sub-ADC inputs and strobe load
Xloadp OUTP 0 sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
Xloadn OUTN 0 sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
Xloads STROBE 0 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
* switch device voltages: gate-source, gate-drain and drain-source of every device
.save v(OUTP) v(OUTN) v(PH1) v(PH1E) v(PH2) v(STROBE) v(VDD) v(TRACK) v(VINP) v(VINN) v(SMPP) v(SMPN)
.save v(xinputp.trackb)
.save v(xinputp.tracki)
.save v(xinputp.bot)
.save v(xinputp.top)
.save v(xinputp.gate)
.save v(xinputp.pgate)
.save v(xinputp.gmid)
.save v(xinputn.trackb)
.save v(xinputn.tracki)
.save v(xinputn.bot)
.save v(xinputn.top)
.save v(xinputn.gate)
.save v(xinputn.pgate)
.save v(xinputn.gmid)
.control
tran 100p 775n 0

* phase edges: a normal amplify and hold phase, then the stretched ones
let half = v(VDD)[0]/2
let t2n = -1
let t2s = -1
let t1n = -1
let t1e = -1
let ta = -1
let th = -1
meas tran t2n when v(PH2)=half rise=1 td=575n
meas tran t2s when v(STROBE)=half rise=1 td=590n
meas tran t1n when v(PH1)=half rise=1 td=650n
meas tran t1e when v(PH1E)=half fall=1 td=660n
meas tran ta when v(PH2)=half rise=1 td=675n
meas tran th when v(PH1)=half rise=1 td=724n
if (t2n < 0) | (t2s < t2n) | (t1n < 0) | (t1e < t1n) | (ta < 0) | (th < ta)
  echo "error: clock phases not found"
  quit 1
end
let amp_length_ns = (t2s - t2n)*1e9
let hold_length_ns = (t1e - t1n)*1e9

* final values at the end of each stretched phase
let residue = v(OUTP)-v(OUTN)
let afinal = 1
let hfinal = 1
meas tran afinal find residue at=724n
meas tran hfinal find residue at=774n

* last exit from the 0.1 % band, 0.6 mV of the 0.6 V full scale
let aerr = abs(residue - afinal)
let herr = abs(residue - hfinal)
let alast = -1
let hlast = -1
meas tran alast when aerr=0.6m cross=last from=$&ta to=724n
meas tran hlast when herr=0.6m cross=last from=$&th to=774n
if (alast < ta) | (hlast < th)
  echo "error: residue never entered the settling band"
  quit 1
end
let amp_time_ns = (alast - ta)*1e9
let hold_time_ns = (hlast - th)*1e9
let time_ns = amp_time_ns
if hold_time_ns > time_ns
  let time_ns = hold_time_ns
end

* error where a normal phase would end
let aend = ta + amp_length_ns*1e-9
let hend = th + hold_length_ns*1e-9
let aatend = 1
let hatend = 1
meas tran aatend find residue at=$&aend
meas tran hatend find residue at=$&hend
let amp_error_mv = (aatend - afinal)*1e3
let hold_error_mv = (hatend - hfinal)*1e3
let residue_mv = afinal*1e3
echo "amp_length_ns = $&amp_length_ns"
echo "hold_length_ns = $&hold_length_ns"
echo "amp_time_ns = $&amp_time_ns"
echo "hold_time_ns = $&hold_time_ns"
echo "time_ns = $&time_ns"
echo "amp_error_mv = $&amp_error_mv"
echo "hold_error_mv = $&hold_error_mv"
echo "residue_mv = $&residue_mv"

* largest device voltage in both bootstrapped switches
let stress = 0
let pair = vecmax(abs(v(TRACK)-0))
if pair > stress
  let stress = pair
  set worst = xtinnp_gs
end
let pair = vecmax(abs(v(TRACK)-v(xinputp.trackb)))
if pair > stress
  let stress = pair
  set worst = xtinnp_gd
end
let pair = vecmax(abs(v(xinputp.trackb)-0))
if pair > stress
  let stress = pair
  set worst = xtinnp_ds
end
let pair = vecmax(abs(v(TRACK)-v(VDD)))
if pair > stress
  let stress = pair
  set worst = xtinpp_gs
end
let pair = vecmax(abs(v(TRACK)-v(xinputp.trackb)))
if pair > stress
  let stress = pair
  set worst = xtinpp_gd
end
let pair = vecmax(abs(v(xinputp.trackb)-v(VDD)))
if pair > stress
  let stress = pair
  set worst = xtinpp_ds
end
let pair = vecmax(abs(v(xinputp.trackb)-0))
if pair > stress
  let stress = pair
  set worst = xtbufnp_gs
end
let pair = vecmax(abs(v(xinputp.trackb)-v(xinputp.tracki)))
if pair > stress
  let stress = pair
  set worst = xtbufnp_gd
end
let pair = vecmax(abs(v(xinputp.tracki)-0))
if pair > stress
  let stress = pair
  set worst = xtbufnp_ds
end
let pair = vecmax(abs(v(xinputp.trackb)-v(VDD)))
if pair > stress
  let stress = pair
  set worst = xtbufpp_gs
end
let pair = vecmax(abs(v(xinputp.trackb)-v(xinputp.tracki)))
if pair > stress
  let stress = pair
  set worst = xtbufpp_gd
end
let pair = vecmax(abs(v(xinputp.tracki)-v(VDD)))
if pair > stress
  let stress = pair
  set worst = xtbufpp_ds
end
let pair = vecmax(abs(v(xinputp.trackb)-0))
if pair > stress
  let stress = pair
  set worst = xcbotp_gs
end
let pair = vecmax(abs(v(xinputp.trackb)-v(xinputp.bot)))
if pair > stress
  let stress = pair
  set worst = xcbotp_gd
end
let pair = vecmax(abs(v(xinputp.bot)-0))
if pair > stress
  let stress = pair
  set worst = xcbotp_ds
end
let pair = vecmax(abs(v(xinputp.gate)-v(VDD)))
if pair > stress
  let stress = pair
  set worst = xctopp_gs
end
let pair = vecmax(abs(v(xinputp.gate)-v(xinputp.top)))
if pair > stress
  let stress = pair
  set worst = xctopp_gd
end
let pair = vecmax(abs(v(xinputp.top)-v(VDD)))
if pair > stress
  let stress = pair
  set worst = xctopp_ds
end
let pair = vecmax(abs(v(xinputp.pgate)-v(xinputp.top)))
if pair > stress
  let stress = pair
  set worst = xpassp_gs
end
let pair = vecmax(abs(v(xinputp.pgate)-v(xinputp.gate)))
if pair > stress
  let stress = pair
  set worst = xpassp_gd
end
let pair = vecmax(abs(v(xinputp.gate)-v(xinputp.top)))
if pair > stress
  let stress = pair
  set worst = xpassp_ds
end
let pair = vecmax(abs(v(xinputp.gate)-v(VINP)))
if pair > stress
  let stress = pair
  set worst = xinbp_gs
end
let pair = vecmax(abs(v(xinputp.gate)-v(xinputp.bot)))
if pair > stress
  let stress = pair
  set worst = xinbp_gd
end
let pair = vecmax(abs(v(xinputp.bot)-v(VINP)))
if pair > stress
  let stress = pair
  set worst = xinbp_ds
end
let pair = vecmax(abs(v(xinputp.tracki)-v(xinputp.bot)))
if pair > stress
  let stress = pair
  set worst = xponp_gs
end
let pair = vecmax(abs(v(xinputp.tracki)-v(xinputp.pgate)))
if pair > stress
  let stress = pair
  set worst = xponp_gd
end
let pair = vecmax(abs(v(xinputp.pgate)-v(xinputp.bot)))
if pair > stress
  let stress = pair
  set worst = xponp_ds
end
let pair = vecmax(abs(v(xinputp.gate)-v(xinputp.bot)))
if pair > stress
  let stress = pair
  set worst = xpfolp_gs
end
let pair = vecmax(abs(v(xinputp.gate)-v(xinputp.pgate)))
if pair > stress
  let stress = pair
  set worst = xpfolp_gd
end
let pair = vecmax(abs(v(xinputp.pgate)-v(xinputp.bot)))
if pair > stress
  let stress = pair
  set worst = xpfolp_ds
end
let pair = vecmax(abs(v(xinputp.tracki)-v(VDD)))
if pair > stress
  let stress = pair
  set worst = xpoffp_gs
end
let pair = vecmax(abs(v(xinputp.tracki)-v(xinputp.pgate)))
if pair > stress
  let stress = pair
  set worst = xpoffp_gd
end
let pair = vecmax(abs(v(xinputp.pgate)-v(VDD)))
if pair > stress
  let stress = pair
  set worst = xpoffp_ds
end
let pair = vecmax(abs(v(xinputp.trackb)-0))
if pair > stress
  let stress = pair
  set worst = xgoffp_gs
end
let pair = vecmax(abs(v(xinputp.trackb)-v(xinputp.gmid)))
if pair > stress
  let stress = pair
  set worst = xgoffp_gd
end
let pair = vecmax(abs(v(xinputp.gmid)-0))
if pair > stress
  let stress = pair
  set worst = xgoffp_ds
end
let pair = vecmax(abs(v(VDD)-v(xinputp.gmid)))
if pair > stress
  let stress = pair
  set worst = xgprotp_gs
end
let pair = vecmax(abs(v(VDD)-v(xinputp.gate)))
if pair > stress
  let stress = pair
  set worst = xgprotp_gd
end
let pair = vecmax(abs(v(xinputp.gate)-v(xinputp.gmid)))
if pair > stress
  let stress = pair
  set worst = xgprotp_ds
end
let pair = vecmax(abs(v(xinputp.gate)-v(VINP)))
if pair > stress
  let stress = pair
  set worst = xswp_gs
end
let pair = vecmax(abs(v(xinputp.gate)-v(SMPP)))
if pair > stress
  let stress = pair
  set worst = xswp_gd
end
let pair = vecmax(abs(v(SMPP)-v(VINP)))
if pair > stress
  let stress = pair
  set worst = xswp_ds
end
let pair = vecmax(abs(v(TRACK)-0))
if pair > stress
  let stress = pair
  set worst = xtinnn_gs
end
let pair = vecmax(abs(v(TRACK)-v(xinputn.trackb)))
if pair > stress
  let stress = pair
  set worst = xtinnn_gd
end
let pair = vecmax(abs(v(xinputn.trackb)-0))
if pair > stress
  let stress = pair
  set worst = xtinnn_ds
end
let pair = vecmax(abs(v(TRACK)-v(VDD)))
if pair > stress
  let stress = pair
  set worst = xtinpn_gs
end
let pair = vecmax(abs(v(TRACK)-v(xinputn.trackb)))
if pair > stress
  let stress = pair
  set worst = xtinpn_gd
end
let pair = vecmax(abs(v(xinputn.trackb)-v(VDD)))
if pair > stress
  let stress = pair
  set worst = xtinpn_ds
end
let pair = vecmax(abs(v(xinputn.trackb)-0))
if pair > stress
  let stress = pair
  set worst = xtbufnn_gs
end
let pair = vecmax(abs(v(xinputn.trackb)-v(xinputn.tracki)))
if pair > stress
  let stress = pair
  set worst = xtbufnn_gd
end
let pair = vecmax(abs(v(xinputn.tracki)-0))
if pair > stress
  let stress = pair
  set worst = xtbufnn_ds
end
let pair = vecmax(abs(v(xinputn.trackb)-v(VDD)))
if pair > stress
  let stress = pair
  set worst = xtbufpn_gs
end
let pair = vecmax(abs(v(xinputn.trackb)-v(xinputn.tracki)))
if pair > stress
  let stress = pair
  set worst = xtbufpn_gd
end
let pair = vecmax(abs(v(xinputn.tracki)-v(VDD)))
if pair > stress
  let stress = pair
  set worst = xtbufpn_ds
end
let pair = vecmax(abs(v(xinputn.trackb)-0))
if pair > stress
  let stress = pair
  set worst = xcbotn_gs
end
let pair = vecmax(abs(v(xinputn.trackb)-v(xinputn.bot)))
if pair > stress
  let stress = pair
  set worst = xcbotn_gd
end
let pair = vecmax(abs(v(xinputn.bot)-0))
if pair > stress
  let stress = pair
  set worst = xcbotn_ds
end
let pair = vecmax(abs(v(xinputn.gate)-v(VDD)))
if pair > stress
  let stress = pair
  set worst = xctopn_gs
end
let pair = vecmax(abs(v(xinputn.gate)-v(xinputn.top)))
if pair > stress
  let stress = pair
  set worst = xctopn_gd
end
let pair = vecmax(abs(v(xinputn.top)-v(VDD)))
if pair > stress
  let stress = pair
  set worst = xctopn_ds
end
let pair = vecmax(abs(v(xinputn.pgate)-v(xinputn.top)))
if pair > stress
  let stress = pair
  set worst = xpassn_gs
end
let pair = vecmax(abs(v(xinputn.pgate)-v(xinputn.gate)))
if pair > stress
  let stress = pair
  set worst = xpassn_gd
end
let pair = vecmax(abs(v(xinputn.gate)-v(xinputn.top)))
if pair > stress
  let stress = pair
  set worst = xpassn_ds
end
let pair = vecmax(abs(v(xinputn.gate)-v(VINN)))
if pair > stress
  let stress = pair
  set worst = xinbn_gs
end
let pair = vecmax(abs(v(xinputn.gate)-v(xinputn.bot)))
if pair > stress
  let stress = pair
  set worst = xinbn_gd
end
let pair = vecmax(abs(v(xinputn.bot)-v(VINN)))
if pair > stress
  let stress = pair
  set worst = xinbn_ds
end
let pair = vecmax(abs(v(xinputn.tracki)-v(xinputn.bot)))
if pair > stress
  let stress = pair
  set worst = xponn_gs
end
let pair = vecmax(abs(v(xinputn.tracki)-v(xinputn.pgate)))
if pair > stress
  let stress = pair
  set worst = xponn_gd
end
let pair = vecmax(abs(v(xinputn.pgate)-v(xinputn.bot)))
if pair > stress
  let stress = pair
  set worst = xponn_ds
end
let pair = vecmax(abs(v(xinputn.gate)-v(xinputn.bot)))
if pair > stress
  let stress = pair
  set worst = xpfoln_gs
end
let pair = vecmax(abs(v(xinputn.gate)-v(xinputn.pgate)))
if pair > stress
  let stress = pair
  set worst = xpfoln_gd
end
let pair = vecmax(abs(v(xinputn.pgate)-v(xinputn.bot)))
if pair > stress
  let stress = pair
  set worst = xpfoln_ds
end
let pair = vecmax(abs(v(xinputn.tracki)-v(VDD)))
if pair > stress
  let stress = pair
  set worst = xpoffn_gs
end
let pair = vecmax(abs(v(xinputn.tracki)-v(xinputn.pgate)))
if pair > stress
  let stress = pair
  set worst = xpoffn_gd
end
let pair = vecmax(abs(v(xinputn.pgate)-v(VDD)))
if pair > stress
  let stress = pair
  set worst = xpoffn_ds
end
let pair = vecmax(abs(v(xinputn.trackb)-0))
if pair > stress
  let stress = pair
  set worst = xgoffn_gs
end
let pair = vecmax(abs(v(xinputn.trackb)-v(xinputn.gmid)))
if pair > stress
  let stress = pair
  set worst = xgoffn_gd
end
let pair = vecmax(abs(v(xinputn.gmid)-0))
if pair > stress
  let stress = pair
  set worst = xgoffn_ds
end
let pair = vecmax(abs(v(VDD)-v(xinputn.gmid)))
if pair > stress
  let stress = pair
  set worst = xgprotn_gs
end
let pair = vecmax(abs(v(VDD)-v(xinputn.gate)))
if pair > stress
  let stress = pair
  set worst = xgprotn_gd
end
let pair = vecmax(abs(v(xinputn.gate)-v(xinputn.gmid)))
if pair > stress
  let stress = pair
  set worst = xgprotn_ds
end
let pair = vecmax(abs(v(xinputn.gate)-v(VINN)))
if pair > stress
  let stress = pair
  set worst = xswn_gs
end
let pair = vecmax(abs(v(xinputn.gate)-v(SMPN)))
if pair > stress
  let stress = pair
  set worst = xswn_gd
end
let pair = vecmax(abs(v(SMPN)-v(VINN)))
if pair > stress
  let stress = pair
  set worst = xswn_ds
end
let switch_stress_v = stress
let switch_margin_mv = 1000*(v(VDD)[0] - stress)
echo "worst switch pair: $worst"
echo "switch_stress_v = $&switch_stress_v"
echo "switch_margin_mv = $&switch_margin_mv"
.endc
.end
