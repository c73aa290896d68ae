Pigmet OTA gain, loop stability and noise
.control
set num_threads=1
.endc

.param vdd=1.8

* Each configuration has its own OTA, bias current and reference resistors, so one
* pair of AC runs serves them all. Inductors of 1 GH only set the operating point
* (outputs at VCM, summing nodes at VCMI, feedback gate at the tail reference), which
* the switched capacitors hold in operation. Above 1 kHz they are open.

* supply, references and clock levels
vsup vdd 0 {vdd}
vvcm vcm 0 0.8
vvcmi vcmi 0 0.5

* amplify: C1 to the reference, C2 in feedback, phase 2 held
xamp vdd 0 ainp ainn aoutp aoutn avcm aib aph1 aph2 pigmet_ota
iamp 0 aib 10u
ramp1 aph1 0 50
ramp2 aph2 vdd 50
rampcm avcm vcm 50
vtap ainp asp dc 0 ac 1
itap 0 ainp dc 0 ac 0
vtan ainn asn dc 0 ac 1 180
itan 0 ainn dc 0 ac 0
xampc2p aoutp asn sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
xampc2n aoutn asp sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
xampc1p asp arefp sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
xampc1n asn arefn sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
rampref1 arefp vcm 50
rampref2 arefn vcm 50
xampswp asp 0 vcmi 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
xampswn asn 0 vcmi 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
xamplp aoutp 0 sky130_fd_pr__cap_mim_m3_1 W=12.3 L=12.3
xampln aoutn 0 sky130_fd_pr__cap_mim_m3_1 W=12.3 L=12.3
lampop aoutp vcm 1g
lampon aoutn vcm 1g
lampsp asp vcmi 1g
lampsn asn vcmi 1g
lampct xamp.cmctrl xamp.vbref 1g

* transfer: C1 and C2 in feedback, extra 0.5 pF and 0.1 pF load, phase 2 held
xxfr vdd 0 xinp xinn xoutp xoutn xvcm xib xph1 xph2 pigmet_ota
ixfr 0 xib 10u
rxfr1 xph1 0 50
rxfr2 xph2 vdd 50
rxfrcm xvcm vcm 50
vtxp xinp xsp dc 0 ac 1
itxp 0 xinp dc 0 ac 0
vtxn xinn xsn dc 0 ac 1 180
itxn 0 xinn dc 0 ac 0
xxfrc2p xoutp xsn sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
xxfrc2n xoutn xsp sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
xxfrc1p xoutp xsn sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
xxfrc1n xoutn xsp sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
xxfrswp xsp 0 vcmi 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
xxfrswn xsn 0 vcmi 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
xxfrlp xoutp 0 sky130_fd_pr__cap_mim_m3_1 W=21.18 L=21.18
xxfrln xoutn 0 sky130_fd_pr__cap_mim_m3_1 W=21.18 L=21.18
lxfrop xoutp vcm 1g
lxfron xoutn vcm 1g
lxfrsp xsp vcmi 1g
lxfrsn xsn vcmi 1g
lxfrct xxfr.cmctrl xxfr.vbref 1g

* hold: C2 in feedback, C1 loads the output, phase 1 held
xhld vdd 0 hinp hinn houtp houtn hvcm hib hph1 hph2 pigmet_ota
ihld 0 hib 10u
rhld1 hph1 vdd 50
rhld2 hph2 0 50
rhldcm hvcm vcm 50
vthp hinp hsp dc 0 ac 1
ithp 0 hinp dc 0 ac 0
vthn hinn hsn dc 0 ac 1 180
ithn 0 hinn dc 0 ac 0
xhldc2p houtp hsn sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
xhldc2n houtn hsp sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
xhldc1p houtp hrefp sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
xhldc1n houtn hrefn sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
rhldref1 hrefp vcmi 50
rhldref2 hrefn vcmi 50
xhldswp hsp 0 vcmi 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
xhldswn hsn 0 vcmi 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
xhldlp houtp 0 sky130_fd_pr__cap_mim_m3_1 W=12.3 L=12.3
xhldln houtn 0 sky130_fd_pr__cap_mim_m3_1 W=12.3 L=12.3
lhldop houtp vcm 1g
lhldon houtn vcm 1g
lhldsp hsp vcmi 1g
lhldsn hsn vcmi 1g
lhldct xhld.cmctrl xhld.vbref 1g

* common-mode loop in amplify, broken at the CMFB gate, refresh capacitors in the loop
xcma vdd 0 csp csn coutp coutn cib cgate cvbref pigmet_ota_core
xcmf vdd 0 coutp coutn cvcm cvbref csense cph1 cph2 pigmet_ota_cmfb
icm 0 cib 10u
rcm1 cph1 vdd 50
rcm2 cph2 0 50
rcmcm cvcm vcm 50
vtc cgate csense dc 0 ac 1
itc 0 cgate dc 0 ac 0
xcmc2p coutp csn sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
xcmc2n coutn csp sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
xcmc1p csp crefp sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
xcmc1n csn crefn sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
rcmref1 crefp vcm 50
rcmref2 crefn vcm 50
xcmswp csp 0 vcmi 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
xcmswn csn 0 vcmi 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
xcmlp coutp 0 sky130_fd_pr__cap_mim_m3_1 W=12.3 L=12.3
xcmln coutn 0 sky130_fd_pr__cap_mim_m3_1 W=12.3 L=12.3
lcmop coutp vcm 1g
lcmon coutn vcm 1g
lcmsp csp vcmi 1g
lcmsn csn vcmi 1g
lcmct cgate cvbref 1g

* thermal-noise reference
rkt nkt 0 1k
ckt nkt 0 1p

* open loop for gain and noise, amplify load, own supply for its power
xgol gvdd 0 ginp ginn goutp goutn gvcm gib gph1 gph2 pigmet_ota
vgsup gvdd 0 {vdd}
igol 0 gib 10u
rgol1 gph1 0 50
rgol2 gph2 gvdd 50
rgolcm gvcm vcm 50
rgolin ginn vcmi 50
vgin ginp ginn dc 0 ac 1
xgollp goutp 0 sky130_fd_pr__cap_mim_m3_1 W=12.3 L=12.3
xgolln goutn 0 sky130_fd_pr__cap_mim_m3_1 W=12.3 L=12.3
lgolop goutp vcm 1g
lgolon goutn vcm 1g
lgolct xgol.cmctrl xgol.vbref 1g

* Open loop for the gain over the swing. A source at the load's midpoint holds the
* output common mode at VCM, and one at the feedback gate sets it to the level that
* the common-mode loop settles to, so the differential output can be swept at DC.
xdc vdd 0 dinp dinn doutp doutn dvcm dib dph1 dph2 pigmet_ota
idc 0 dib 10u
rdc1 dph1 0 50
rdc2 dph2 vdd 50
rdccm dvcm vcm 50
rdcin dinn vcmi 50
vdin dinp dinn dc 0
xdclp doutp 0 sky130_fd_pr__cap_mim_m3_1 W=12.3 L=12.3
xdcln doutn 0 sky130_fd_pr__cap_mim_m3_1 W=12.3 L=12.3
vdcmid xdc.xamp.rmid vcm dc 0
vdcct xdc.cmctrl xdc.vbref dc 0

.control
op
let supply_mw = -1000*v(gvdd)*i(vgsup)
echo "supply_mw = $&supply_mw"

* voltage injection
ac dec 40 1k 10g
let gain = db(v(goutp)-v(goutn))
let va = v(ainp)
let ia = i(vtap)
let vx = v(xinp)
let ix = i(vtxp)
let vh = v(hinp)
let ih = i(vthp)
let vc = v(cgate)
let ic = i(vtc)
setplot ac1
let gain_db = -1
meas ac gain_db find gain at=1e3
if gain_db > 0
  echo "gain_db = $&gain_db"
else
  echo "error: gain measure failed"
end

* current injection
alter @vtap[acmag] = 0
alter @vtan[acmag] = 0
alter @vtxp[acmag] = 0
alter @vtxn[acmag] = 0
alter @vthp[acmag] = 0
alter @vthn[acmag] = 0
alter @vtc[acmag] = 0
alter @vgin[acmag] = 0
alter @itap[acmag] = 1
alter @itan[acmag] = 1
alter @itan[acphase] = 180
alter @itxp[acmag] = 1
alter @itxn[acmag] = 1
alter @itxn[acphase] = 180
alter @ithp[acmag] = 1
alter @ithn[acmag] = 1
alter @ithn[acphase] = 180
alter @itc[acmag] = 1
ac dec 40 1k 10g

* loop gains by Tian's formula
let tamp = -1/(1-1/(2*(ac1.ia*v(ainp) - ac1.va*i(vtap)) + ac1.va + i(vtap)))
let txfr = -1/(1-1/(2*(ac1.ix*v(xinp) - ac1.vx*i(vtxp)) + ac1.vx + i(vtxp)))
let thld = -1/(1-1/(2*(ac1.ih*v(hinp) - ac1.vh*i(vthp)) + ac1.vh + i(vthp)))
let tcm = -1/(1-1/(2*(ac1.ic*v(cgate) - ac1.vc*i(vtc)) + ac1.vc + i(vtc)))
let tamp_db = db(tamp)
let txfr_db = db(txfr)
let thld_db = db(thld)
let tcm_db = db(tcm)
let tamp_ph = 180/pi*cph(tamp)
let txfr_ph = 180/pi*cph(txfr)
let thld_ph = 180/pi*cph(thld)
let tcm_ph = 180/pi*cph(tcm)

* phase at the first unity crossing of each loop
let ok = 1
let amp_ph = -999
let xfr_ph = -999
let hld_ph = -999
let cm_ph = -999
let amp_ugf = -1
let xfr_ugf = -1
let hld_ugf = -1
let cm_ugf = -1
meas ac amp_ugf when tamp_db=0 fall=1
meas ac xfr_ugf when txfr_db=0 fall=1
meas ac hld_ugf when thld_db=0 fall=1
meas ac cm_ugf when tcm_db=0 fall=1
meas ac amp_ph find tamp_ph when tamp_db=0 fall=1
meas ac xfr_ph find txfr_ph when txfr_db=0 fall=1
meas ac hld_ph find thld_ph when thld_db=0 fall=1
meas ac cm_ph find tcm_ph when tcm_db=0 fall=1
let pm_amp_deg = 180 + amp_ph
let pm_xfer_deg = 180 + xfr_ph
let pm_hold_deg = 180 + hld_ph
let cm_pm_deg = 180 + cm_ph
let ugf_amp_mhz = amp_ugf/1e6
let ugf_xfer_mhz = xfr_ugf/1e6
let ugf_hold_mhz = hld_ugf/1e6
let ugf_cm_mhz = cm_ugf/1e6
let loop_amp_db = tamp_db[0]
let loop_cm_db = tcm_db[0]

if amp_ugf < 0 | xfr_ugf < 0 | hld_ugf < 0 | amp_ph < -998 | xfr_ph < -998 | hld_ph < -998
  echo "error: a differential loop has no unity crossing"
else
  echo "pm_amp_deg = $&pm_amp_deg"
  echo "pm_xfer_deg = $&pm_xfer_deg"
  echo "pm_hold_deg = $&pm_hold_deg"
  echo "ugf_amp_mhz = $&ugf_amp_mhz"
  echo "ugf_xfer_mhz = $&ugf_xfer_mhz"
  echo "ugf_hold_mhz = $&ugf_hold_mhz"
  echo "loop_amp_db = $&loop_amp_db"
  let pm_deg = pm_amp_deg
  if pm_xfer_deg < pm_deg
    let pm_deg = pm_xfer_deg
  end
  if pm_hold_deg < pm_deg
    let pm_deg = pm_hold_deg
  end
  echo "pm_deg = $&pm_deg"
end
if cm_ugf < 0 | cm_ph < -998
  echo "error: the common-mode loop has no unity crossing"
else
  echo "ugf_cm_mhz = $&ugf_cm_mhz"
  echo "loop_cm_db = $&loop_cm_db"
  echo "cm_pm_deg = $&cm_pm_deg"
end

* Read the noise factor at 40 MHz, on the thermal floor. The folding sources'
* flicker noise still adds about 0.1 at 10 MHz, and above about 60 MHz the fold-node
* capacitance lets the cascodes' noise through. The loops cross unity at 75 to 140 MHz.
alter @itap[acmag] = 0
alter @itan[acmag] = 0
alter @itxp[acmag] = 0
alter @itxn[acmag] = 0
alter @ithp[acmag] = 0
alter @ithn[acmag] = 0
alter @itc[acmag] = 0
alter @vgin[acmag] = 1
noise v(goutp,goutn) vgin lin 1 40meg 40meg 1
let noise_in_nv = 1e9*inoise_spectrum
let pair = 0
let pair = "onoise.m.xgol.xamp.xmp1.msky130_fd_pr__pfet_01v8_lvt.id"^2 + "onoise.m.xgol.xamp.xmp2.msky130_fd_pr__pfet_01v8_lvt.id"^2
if (noise_in_nv > 0) & (pair > 0)
  let noise_factor = onoise_spectrum^2/pair
  echo "noise_in_nv = $&noise_in_nv"
  echo "noise_factor = $&noise_factor"
else
  echo "error: noise run failed"
end

* kT from a 1 kohm, 1 pF reference at the corner's temperature
noise v(nkt) vgin dec 20 1k 100g

* Integrate each loop's output noise above 1 MHz. The flicker noise left above
* 1 MHz is a few percent of the integral, which the loops' 100 MHz bandwidth dominates.
noise v(xoutp,xoutn) vtxp dec 20 1meg 10g
noise v(houtp,houtn) vthp dec 20 1meg 10g
noise v(aoutp,aoutn) vtap dec 20 1meg 10g

* Each swept noise run leaves its integrated plot current, numbered in run order.
let kt = noise4.onoise_total^2*1e-12
let nxfr = noise6.onoise_total^2
let nhld = noise8.onoise_total^2
let namp = noise10.onoise_total^2

* MDAC thermal noise referred to the input, phase by phase: the track phase's
* kT/C on C1 and C2, the transfer loop, then each later cycle's hold (loop noise
* and kT/C1 sampled on C1) and amplify, referred back by G^2 = 4 a cycle. These are
* the three lines of the thermal budget (track 0.6e-8, transfer 2.1e-8 and later
* cycles 2.5e-8 V^2 at 125 C for a noise factor of 1.5). Each loop's whole output
* noise is counted, although only part of it stays on C2.
let track_v2 = 2*kt/2e-12
let transfer_v2 = nxfr
let later_v2 = (nhld + 2*kt/1e-12 + namp)/3
let mdac_noise_v2 = track_v2 + transfer_v2 + later_v2
if (kt > 0) & (nxfr > 0) & (nhld > 0) & (namp > 0)
  echo "track_noise_v2 = $&track_v2"
  echo "transfer_noise_v2 = $&transfer_v2"
  echo "later_noise_v2 = $&later_v2"
  echo "mdac_noise_v2 = $&mdac_noise_v2"
else
  echo "error: loop noise runs failed"
end
* Find the feedback gate's level at which the midpoint carries no current, by
* regula falsi from a 0.1 V bracket. The current is flat wherever the outputs
* clip, which throws a plain secant step far off.
set va = -0.05
alter vdcct dc = $va
op
let t = i(vdcmid)
set ia = "$&t"
set vb = 0.05
alter vdcct dc = $vb
op
let t = i(vdcmid)
set ib = "$&t"
set side = 0
repeat 12
  let t = ($va*$ib - $vb*$ia)/($ib - $ia)
  set vc = "$&t"
  alter vdcct dc = $vc
  op
  let t = i(vdcmid)
  set ic = "$&t"
  let t = abs($ic)
  if t < 1n
    break
  end
  let t = $ic*$ib
  if t > 0
    set vb = $vc
    set ib = $ic
    if $side < 0
      let t = $ia/2
      set ia = "$&t"
    end
    set side = -1
  else
    set va = $vc
    set ia = $ic
    if $side > 0
      let t = $ib/2
      set ib = "$&t"
    end
    set side = 1
  end
end
set ib = $ic
let t = abs($ib)
if t > 1n
  echo "error: the output common mode did not settle for the gain sweep"
else

* Solve for the inputs that put the differential output at zero and at 0.6 V
* either way, by the secant method from two trial inputs. A DC sweep would do
* the same, but it needs gmin stepping at each point and costs three times as much.
  set xlist = ( )
  set solved = 1
  foreach target 0 0.6 -0.6
    let t = $target/140
    set xa = "$&t"
    let t = $target/100 + 0.1m
    set xb = "$&t"
    alter vdin dc = $xa
    op
    let t = v(doutp) - v(doutn) - $target
    set fa = "$&t"
    alter vdin dc = $xb
    op
    let t = v(doutp) - v(doutn) - $target
    set fb = "$&t"
    repeat 6
      let t = abs($fb)
      if t < 1u
        break
      end
      let t = $xb - $fb*($xb - $xa)/($fb - $fa)
      set xc = "$&t"
      alter vdin dc = $xc
      op
      let t = v(doutp) - v(doutn) - $target
      set fc = "$&t"
      set xa = $xb
      set fa = $fb
      set xb = $xc
      set fb = $fc
    end
    let t = abs($fb)
    if t > 1u
      echo "error: no input puts the output at $target V"
      set solved = 0
    end
    set xlist = ( $xlist $xb )
  end

* Take the small-signal gain at zero output and the incremental gain at either
* end from 0.1 mV steps of the input.
  set glist = ( )
  foreach x $xlist
    let t = $x - 0.1m
    alter vdin dc = $&t
    op
    let t = v(doutp) - v(doutn)
    set vlow = "$&t"
    let t = $x + 0.1m
    alter vdin dc = $&t
    op
    let t = (v(doutp) - v(doutn) - $vlow)/0.2m
    set glist = ( $glist "$&t" )
  end
  let x0 = $xlist[1]
  let xp = $xlist[2]
  let xn = $xlist[3]
  let gss = $glist[1]
  let gpe = $glist[2]
  let gne = $glist[3]
  if ($solved > 0) & (gss > 0) & (xp > x0) & (xn < x0) & (gpe > 0) & (gne > 0)
    let gain_pos = 0.6/(xp - x0)/gss
    let gain_neg = 0.6/(x0 - xn)/gss
    let gain_edge = gpe/gss
    if gne < gpe
      let gain_edge = gne/gss
    end
    let gain_droop_pct = 100*(1 - gain_pos)
    if gain_neg < gain_pos
      let gain_droop_pct = 100*(1 - gain_neg)
    end
    echo "gain_pos = $&gain_pos"
    echo "gain_neg = $&gain_neg"
    echo "gain_edge = $&gain_edge"
    echo "gain_droop_pct = $&gain_droop_pct"
  else
    echo "error: gain over the swing not measured"
  end
end
.endc
.end
