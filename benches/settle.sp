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

* Two warm-up conversions track a full-scale input (one side at 1.1 V, the other at
* 0.5 V) and amplify it with S = +1. The input returns to zero before the third
* track, which leaves the largest amplify step and the largest hold recovery.
* Five warm-up conversions moved the settling times by less than 0.15 ns.
Vinp inp 0 PWL(0n {0.8 + vfs/2} 185n {0.8 + vfs/2} 186n 0.8)
Rinp inp VINP 50
Vinn inn 0 PWL(0n {0.8 - vfs/2} 185n {0.8 - vfs/2} 186n 0.8)
Rinn inn VINN 50

* Start in phase 2, so that the MDAC latches SAMPLE before the first track. Stretch
* the last amplify phase and the hold phase after it to 50 ns each.
Vclk clk 0 PWL(0n 0 25n 0 25.5n {vdd} 50n {vdd} 50.5n 0 75n 0 75.5n {vdd} 100n {vdd} 100.5n 0 125n 0 125.5n {vdd} 150n {vdd} 150.5n 0 175n 0 175.5n {vdd} 200n {vdd} 200.5n 0 225n 0 225.5n {vdd} 250n {vdd} 250.5n 0 275n 0 275.5n {vdd} 300n {vdd} 300.5n 0 350n 0 350.5n {vdd})
Rclk clk CLK 50

* modes and selects as the logic would send them
Vsample sample 0 PWL(0n {vdd} 50.3n {vdd} 50.8n 0 100.3n 0 100.8n {vdd} 150.3n {vdd} 150.8n 0 200.3n 0 200.8n {vdd} 250.3n {vdd} 250.8n 0)
Rsample sample SAMPLE 50
Vxfer xfer 0 PWL(0n {vdd} 75.3n {vdd} 75.8n 0 125.3n 0 125.8n {vdd} 175.3n {vdd} 175.8n 0 225.3n 0 225.8n {vdd} 275.3n {vdd} 275.8n 0)
Rxfer xfer XFER 50
Vselp selp 0 {vdd}
Rselp selp SELP 50
Vselz selz 0 0
Rselz selz SELZ 50
Vseln seln 0 0
Rseln seln SELN 50

* Start the outputs at VCM. An operating point leaves them wherever the bias
* mismatch puts them, and the switched-capacitor common-mode feedback then needs
* several conversions to pull them back.
.ic v(OUTP)=0.8 v(OUTN)=0.8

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
* every node of the switches, for the device voltages below
.save v(OUTP) v(OUTN) v(PH1) v(PH1E) v(PH2) v(PH2E) v(STROBE) v(VDD) v(TRACK) v(VINP) v(VINN) v(SMPP) v(SMPN)
.save v(xinputp.trackb)
.save v(xinputp.tracki)
.save v(xinputp.cbg)
.save v(xinputp.bot)
.save v(xinputp.top)
.save v(xinputp.gate)
.save v(xinputp.pgate)
.save v(xinputp.gmid)
.save v(xinputn.trackb)
.save v(xinputn.tracki)
.save v(xinputn.cbg)
.save v(xinputn.bot)
.save v(xinputn.top)
.save v(xinputn.gate)
.save v(xinputn.pgate)
.save v(xinputn.gmid)
.control
tran 100p 400n 0

* phase edges: a normal amplify and hold phase, then the stretched ones
let half = v(VDD)[0]/2
let t2n = -1
let t2s = -1
let t1n = -1
let t1e = -1
let ta = -1
let th = -1
meas tran t2n when v(PH2)=half rise=1 td=200n
meas tran t2s when v(STROBE)=half rise=1 td=215n
meas tran t1n when v(PH1)=half rise=1 td=275n
meas tran t1e when v(PH1E)=half fall=1 td=285n
meas tran ta when v(PH2)=half rise=1 td=300n
meas tran th when v(PH1)=half rise=1 td=349n
if (t2n < 0) | (t2s < t2n) | (t1n < 0) | (t1e < t1n) | (ta < 0) | (th < ta)
  echo "error: clock phases not found"
  quit 1
end
let amp_length_ns = (t2s - t2n)*1e9
let hold_length_ns = (t1e - t1n)*1e9

* time that the residue stays driven after the strobe, until phase 2's early copy falls
let t2ef = -1
meas tran t2ef when v(PH2E)=half fall=1 td=215n
if t2ef < t2s
  echo "error: phase 2 ends before the strobe"
  quit 1
end
let strobe_lead_ns = (t2ef - t2s)*1e9

* final values at the end of each stretched phase
let residue = v(OUTP)-v(OUTN)
let afinal = 1
let hfinal = 1
meas tran afinal find residue at=349n
meas tran hfinal find residue at=399n

* last exit from the 0.1 % band, 0.6 mV of the 0.6 V full scale
let aerr = abs(residue - afinal)
let herr = abs(residue - hfinal)
let alast = -1
let hlast = -1
meas tran alast when aerr=0.6m cross=last from=$&ta to=349n
meas tran hlast when herr=0.6m cross=last from=$&th to=399n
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
echo "strobe_lead_ns = $&strobe_lead_ns"
echo "amp_time_ns = $&amp_time_ns"
echo "hold_time_ns = $&hold_time_ns"
echo "time_ns = $&time_ns"
echo "amp_error_mv = $&amp_error_mv"
echo "hold_error_mv = $&hold_error_mv"
echo "residue_mv = $&residue_mv"

* Take the largest device voltage in both bootstrapped switches after the first
* track. The operating point leaves the sampling nodes at an arbitrary level, so the
* first track's turn-on is not a case that operation can reach. Every inverter in the
* switch holds the whole supply across its off device, so the margin is at most zero.
let late = time gt 50n
let stress = 0
let pair = vecmax(abs(v(TRACK))*late)
if pair > stress
  let stress = pair
  set worst = xtinnp_gs
end
let pair = vecmax(abs(v(TRACK)-v(xinputp.trackb))*late)
if pair > stress
  let stress = pair
  set worst = xtinnp_gd
end
let pair = vecmax(abs(v(xinputp.trackb))*late)
if pair > stress
  let stress = pair
  set worst = xtinnp_ds
end
let pair = vecmax(abs(v(TRACK)-v(VDD))*late)
if pair > stress
  let stress = pair
  set worst = xtinpp_gs
end
let pair = vecmax(abs(v(TRACK)-v(xinputp.trackb))*late)
if pair > stress
  let stress = pair
  set worst = xtinpp_gd
end
let pair = vecmax(abs(v(xinputp.trackb)-v(VDD))*late)
if pair > stress
  let stress = pair
  set worst = xtinpp_ds
end
let pair = vecmax(abs(v(xinputp.trackb))*late)
if pair > stress
  let stress = pair
  set worst = xtbufnp_gs
end
let pair = vecmax(abs(v(xinputp.trackb)-v(xinputp.tracki))*late)
if pair > stress
  let stress = pair
  set worst = xtbufnp_gd
end
let pair = vecmax(abs(v(xinputp.tracki))*late)
if pair > stress
  let stress = pair
  set worst = xtbufnp_ds
end
let pair = vecmax(abs(v(xinputp.trackb)-v(VDD))*late)
if pair > stress
  let stress = pair
  set worst = xtbufpp_gs
end
let pair = vecmax(abs(v(xinputp.trackb)-v(xinputp.tracki))*late)
if pair > stress
  let stress = pair
  set worst = xtbufpp_gd
end
let pair = vecmax(abs(v(xinputp.tracki)-v(VDD))*late)
if pair > stress
  let stress = pair
  set worst = xtbufpp_ds
end
let pair = vecmax(abs(v(TRACK))*late)
if pair > stress
  let stress = pair
  set worst = xcbgnp_gs
end
let pair = vecmax(abs(v(TRACK)-v(xinputp.cbg))*late)
if pair > stress
  let stress = pair
  set worst = xcbgnp_gd
end
let pair = vecmax(abs(v(xinputp.cbg))*late)
if pair > stress
  let stress = pair
  set worst = xcbgnp_ds
end
let pair = vecmax(abs(v(TRACK)-v(VDD))*late)
if pair > stress
  let stress = pair
  set worst = xcbgpp_gs
end
let pair = vecmax(abs(v(TRACK)-v(xinputp.cbg))*late)
if pair > stress
  let stress = pair
  set worst = xcbgpp_gd
end
let pair = vecmax(abs(v(xinputp.cbg)-v(VDD))*late)
if pair > stress
  let stress = pair
  set worst = xcbgpp_ds
end
let pair = vecmax(abs(v(xinputp.cbg))*late)
if pair > stress
  let stress = pair
  set worst = xcbotp_gs
end
let pair = vecmax(abs(v(xinputp.cbg)-v(xinputp.bot))*late)
if pair > stress
  let stress = pair
  set worst = xcbotp_gd
end
let pair = vecmax(abs(v(xinputp.bot))*late)
if pair > stress
  let stress = pair
  set worst = xcbotp_ds
end
let pair = vecmax(abs(v(xinputp.gate)-v(VDD))*late)
if pair > stress
  let stress = pair
  set worst = xctopp_gs
end
let pair = vecmax(abs(v(xinputp.gate)-v(xinputp.top))*late)
if pair > stress
  let stress = pair
  set worst = xctopp_gd
end
let pair = vecmax(abs(v(xinputp.top)-v(VDD))*late)
if pair > stress
  let stress = pair
  set worst = xctopp_ds
end
let pair = vecmax(abs(v(xinputp.pgate)-v(xinputp.top))*late)
if pair > stress
  let stress = pair
  set worst = xpassp_gs
end
let pair = vecmax(abs(v(xinputp.pgate)-v(xinputp.gate))*late)
if pair > stress
  let stress = pair
  set worst = xpassp_gd
end
let pair = vecmax(abs(v(xinputp.gate)-v(xinputp.top))*late)
if pair > stress
  let stress = pair
  set worst = xpassp_ds
end
let pair = vecmax(abs(v(xinputp.gate)-v(VINP))*late)
if pair > stress
  let stress = pair
  set worst = xinbp_gs
end
let pair = vecmax(abs(v(xinputp.gate)-v(xinputp.bot))*late)
if pair > stress
  let stress = pair
  set worst = xinbp_gd
end
let pair = vecmax(abs(v(xinputp.bot)-v(VINP))*late)
if pair > stress
  let stress = pair
  set worst = xinbp_ds
end
let pair = vecmax(abs(v(xinputp.tracki)-v(xinputp.bot))*late)
if pair > stress
  let stress = pair
  set worst = xponp_gs
end
let pair = vecmax(abs(v(xinputp.tracki)-v(xinputp.pgate))*late)
if pair > stress
  let stress = pair
  set worst = xponp_gd
end
let pair = vecmax(abs(v(xinputp.pgate)-v(xinputp.bot))*late)
if pair > stress
  let stress = pair
  set worst = xponp_ds
end
let pair = vecmax(abs(v(xinputp.gate)-v(xinputp.bot))*late)
if pair > stress
  let stress = pair
  set worst = xpfolp_gs
end
let pair = vecmax(abs(v(xinputp.gate)-v(xinputp.pgate))*late)
if pair > stress
  let stress = pair
  set worst = xpfolp_gd
end
let pair = vecmax(abs(v(xinputp.pgate)-v(xinputp.bot))*late)
if pair > stress
  let stress = pair
  set worst = xpfolp_ds
end
let pair = vecmax(abs(v(xinputp.tracki)-v(VDD))*late)
if pair > stress
  let stress = pair
  set worst = xpoffp_gs
end
let pair = vecmax(abs(v(xinputp.tracki)-v(xinputp.pgate))*late)
if pair > stress
  let stress = pair
  set worst = xpoffp_gd
end
let pair = vecmax(abs(v(xinputp.pgate)-v(VDD))*late)
if pair > stress
  let stress = pair
  set worst = xpoffp_ds
end
let pair = vecmax(abs(v(xinputp.cbg))*late)
if pair > stress
  let stress = pair
  set worst = xgoffp_gs
end
let pair = vecmax(abs(v(xinputp.cbg)-v(xinputp.gmid))*late)
if pair > stress
  let stress = pair
  set worst = xgoffp_gd
end
let pair = vecmax(abs(v(xinputp.gmid))*late)
if pair > stress
  let stress = pair
  set worst = xgoffp_ds
end
let pair = vecmax(abs(v(VDD)-v(xinputp.gmid))*late)
if pair > stress
  let stress = pair
  set worst = xgprotp_gs
end
let pair = vecmax(abs(v(VDD)-v(xinputp.gate))*late)
if pair > stress
  let stress = pair
  set worst = xgprotp_gd
end
let pair = vecmax(abs(v(xinputp.gate)-v(xinputp.gmid))*late)
if pair > stress
  let stress = pair
  set worst = xgprotp_ds
end
let pair = vecmax(abs(v(xinputp.gate)-v(VINP))*late)
if pair > stress
  let stress = pair
  set worst = xswp_gs
end
let pair = vecmax(abs(v(xinputp.gate)-v(SMPP))*late)
if pair > stress
  let stress = pair
  set worst = xswp_gd
end
let pair = vecmax(abs(v(SMPP)-v(VINP))*late)
if pair > stress
  let stress = pair
  set worst = xswp_ds
end
let pair = vecmax(abs(v(TRACK))*late)
if pair > stress
  let stress = pair
  set worst = xtinnn_gs
end
let pair = vecmax(abs(v(TRACK)-v(xinputn.trackb))*late)
if pair > stress
  let stress = pair
  set worst = xtinnn_gd
end
let pair = vecmax(abs(v(xinputn.trackb))*late)
if pair > stress
  let stress = pair
  set worst = xtinnn_ds
end
let pair = vecmax(abs(v(TRACK)-v(VDD))*late)
if pair > stress
  let stress = pair
  set worst = xtinpn_gs
end
let pair = vecmax(abs(v(TRACK)-v(xinputn.trackb))*late)
if pair > stress
  let stress = pair
  set worst = xtinpn_gd
end
let pair = vecmax(abs(v(xinputn.trackb)-v(VDD))*late)
if pair > stress
  let stress = pair
  set worst = xtinpn_ds
end
let pair = vecmax(abs(v(xinputn.trackb))*late)
if pair > stress
  let stress = pair
  set worst = xtbufnn_gs
end
let pair = vecmax(abs(v(xinputn.trackb)-v(xinputn.tracki))*late)
if pair > stress
  let stress = pair
  set worst = xtbufnn_gd
end
let pair = vecmax(abs(v(xinputn.tracki))*late)
if pair > stress
  let stress = pair
  set worst = xtbufnn_ds
end
let pair = vecmax(abs(v(xinputn.trackb)-v(VDD))*late)
if pair > stress
  let stress = pair
  set worst = xtbufpn_gs
end
let pair = vecmax(abs(v(xinputn.trackb)-v(xinputn.tracki))*late)
if pair > stress
  let stress = pair
  set worst = xtbufpn_gd
end
let pair = vecmax(abs(v(xinputn.tracki)-v(VDD))*late)
if pair > stress
  let stress = pair
  set worst = xtbufpn_ds
end
let pair = vecmax(abs(v(TRACK))*late)
if pair > stress
  let stress = pair
  set worst = xcbgnn_gs
end
let pair = vecmax(abs(v(TRACK)-v(xinputn.cbg))*late)
if pair > stress
  let stress = pair
  set worst = xcbgnn_gd
end
let pair = vecmax(abs(v(xinputn.cbg))*late)
if pair > stress
  let stress = pair
  set worst = xcbgnn_ds
end
let pair = vecmax(abs(v(TRACK)-v(VDD))*late)
if pair > stress
  let stress = pair
  set worst = xcbgpn_gs
end
let pair = vecmax(abs(v(TRACK)-v(xinputn.cbg))*late)
if pair > stress
  let stress = pair
  set worst = xcbgpn_gd
end
let pair = vecmax(abs(v(xinputn.cbg)-v(VDD))*late)
if pair > stress
  let stress = pair
  set worst = xcbgpn_ds
end
let pair = vecmax(abs(v(xinputn.cbg))*late)
if pair > stress
  let stress = pair
  set worst = xcbotn_gs
end
let pair = vecmax(abs(v(xinputn.cbg)-v(xinputn.bot))*late)
if pair > stress
  let stress = pair
  set worst = xcbotn_gd
end
let pair = vecmax(abs(v(xinputn.bot))*late)
if pair > stress
  let stress = pair
  set worst = xcbotn_ds
end
let pair = vecmax(abs(v(xinputn.gate)-v(VDD))*late)
if pair > stress
  let stress = pair
  set worst = xctopn_gs
end
let pair = vecmax(abs(v(xinputn.gate)-v(xinputn.top))*late)
if pair > stress
  let stress = pair
  set worst = xctopn_gd
end
let pair = vecmax(abs(v(xinputn.top)-v(VDD))*late)
if pair > stress
  let stress = pair
  set worst = xctopn_ds
end
let pair = vecmax(abs(v(xinputn.pgate)-v(xinputn.top))*late)
if pair > stress
  let stress = pair
  set worst = xpassn_gs
end
let pair = vecmax(abs(v(xinputn.pgate)-v(xinputn.gate))*late)
if pair > stress
  let stress = pair
  set worst = xpassn_gd
end
let pair = vecmax(abs(v(xinputn.gate)-v(xinputn.top))*late)
if pair > stress
  let stress = pair
  set worst = xpassn_ds
end
let pair = vecmax(abs(v(xinputn.gate)-v(VINN))*late)
if pair > stress
  let stress = pair
  set worst = xinbn_gs
end
let pair = vecmax(abs(v(xinputn.gate)-v(xinputn.bot))*late)
if pair > stress
  let stress = pair
  set worst = xinbn_gd
end
let pair = vecmax(abs(v(xinputn.bot)-v(VINN))*late)
if pair > stress
  let stress = pair
  set worst = xinbn_ds
end
let pair = vecmax(abs(v(xinputn.tracki)-v(xinputn.bot))*late)
if pair > stress
  let stress = pair
  set worst = xponn_gs
end
let pair = vecmax(abs(v(xinputn.tracki)-v(xinputn.pgate))*late)
if pair > stress
  let stress = pair
  set worst = xponn_gd
end
let pair = vecmax(abs(v(xinputn.pgate)-v(xinputn.bot))*late)
if pair > stress
  let stress = pair
  set worst = xponn_ds
end
let pair = vecmax(abs(v(xinputn.gate)-v(xinputn.bot))*late)
if pair > stress
  let stress = pair
  set worst = xpfoln_gs
end
let pair = vecmax(abs(v(xinputn.gate)-v(xinputn.pgate))*late)
if pair > stress
  let stress = pair
  set worst = xpfoln_gd
end
let pair = vecmax(abs(v(xinputn.pgate)-v(xinputn.bot))*late)
if pair > stress
  let stress = pair
  set worst = xpfoln_ds
end
let pair = vecmax(abs(v(xinputn.tracki)-v(VDD))*late)
if pair > stress
  let stress = pair
  set worst = xpoffn_gs
end
let pair = vecmax(abs(v(xinputn.tracki)-v(xinputn.pgate))*late)
if pair > stress
  let stress = pair
  set worst = xpoffn_gd
end
let pair = vecmax(abs(v(xinputn.pgate)-v(VDD))*late)
if pair > stress
  let stress = pair
  set worst = xpoffn_ds
end
let pair = vecmax(abs(v(xinputn.cbg))*late)
if pair > stress
  let stress = pair
  set worst = xgoffn_gs
end
let pair = vecmax(abs(v(xinputn.cbg)-v(xinputn.gmid))*late)
if pair > stress
  let stress = pair
  set worst = xgoffn_gd
end
let pair = vecmax(abs(v(xinputn.gmid))*late)
if pair > stress
  let stress = pair
  set worst = xgoffn_ds
end
let pair = vecmax(abs(v(VDD)-v(xinputn.gmid))*late)
if pair > stress
  let stress = pair
  set worst = xgprotn_gs
end
let pair = vecmax(abs(v(VDD)-v(xinputn.gate))*late)
if pair > stress
  let stress = pair
  set worst = xgprotn_gd
end
let pair = vecmax(abs(v(xinputn.gate)-v(xinputn.gmid))*late)
if pair > stress
  let stress = pair
  set worst = xgprotn_ds
end
let pair = vecmax(abs(v(xinputn.gate)-v(VINN))*late)
if pair > stress
  let stress = pair
  set worst = xswn_gs
end
let pair = vecmax(abs(v(xinputn.gate)-v(SMPN))*late)
if pair > stress
  let stress = pair
  set worst = xswn_gd
end
let pair = vecmax(abs(v(SMPN)-v(VINN))*late)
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
