* Residue settling of the MDAC loop
.control
set num_threads=1
.endc

.param vdd=1.8
* differential input, zero gives the full-scale residue step with S = +1
.param vin=0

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

* input through the source impedance
Vinp inp 0 {0.8 + vin/2}
Rinp inp VINP 50
Vinn inn 0 {0.8 - vin/2}
Rinn inn VINN 50

* clock, ten conversions for the OTA common mode to settle, then the
* measured amplify phase stretched to 80 ns
Vclk clk 0 PWL(0n {vdd} 25n {vdd} 25.5n 0 50n 0 50.5n {vdd} 75n {vdd} 75.5n 0 100n 0 100.5n {vdd} 125n {vdd} 125.5n 0 150n 0 150.5n {vdd} 175n {vdd} 175.5n 0 200n 0 200.5n {vdd} 225n {vdd} 225.5n 0 250n 0 250.5n {vdd} 275n {vdd} 275.5n 0 300n 0 300.5n {vdd} 325n {vdd} 325.5n 0 350n 0 350.5n {vdd} 375n {vdd} 375.5n 0 400n 0 400.5n {vdd} 425n {vdd} 425.5n 0 450n 0 450.5n {vdd} 475n {vdd} 475.5n 0 500n 0 500.5n {vdd} 525n {vdd} 525.5n 0 550n 0 550.5n {vdd} 575n {vdd} 575.5n 0 600n 0 600.5n {vdd} 625n {vdd} 625.5n 0 650n 0 650.5n {vdd} 675n {vdd} 675.5n 0 700n 0 700.5n {vdd} 725n {vdd} 725.5n 0 750n 0 750.5n {vdd} 775n {vdd} 775.5n 0 800n 0 800.5n {vdd} 825n {vdd} 825.5n 0 850n 0 850.5n {vdd} 875n {vdd} 875.5n 0 900n 0 900.5n {vdd} 925n {vdd} 925.5n 0 950n 0 950.5n {vdd} 975n {vdd} 975.5n 0 1000n 0 1000.5n {vdd} 1025n {vdd} 1025.5n 0 1050n 0 1050.5n {vdd} 1075n {vdd} 1075.5n 0 1155n 0 1155.5n {vdd})
Rclk clk CLK 50

* modes and selects as the logic would send them
Vsample sample 0 PWL(0n {vdd} 25.3n {vdd} 25.8n 0 75.3n 0 75.8n {vdd} 125.3n {vdd} 125.8n 0 175.3n 0 175.8n {vdd} 225.3n {vdd} 225.8n 0 275.3n 0 275.8n {vdd} 325.3n {vdd} 325.8n 0 375.3n 0 375.8n {vdd} 425.3n {vdd} 425.8n 0 475.3n 0 475.8n {vdd} 525.3n {vdd} 525.8n 0 575.3n 0 575.8n {vdd} 625.3n {vdd} 625.8n 0 675.3n 0 675.8n {vdd} 725.3n {vdd} 725.8n 0 775.3n 0 775.8n {vdd} 825.3n {vdd} 825.8n 0 875.3n 0 875.8n {vdd} 925.3n {vdd} 925.8n 0 975.3n 0 975.8n {vdd} 1025.3n {vdd} 1025.8n 0)
Rsample sample SAMPLE 50
Vxfer xfer 0 PWL(0n {vdd} 50.3n {vdd} 50.8n 0 100.3n 0 100.8n {vdd} 150.3n {vdd} 150.8n 0 200.3n 0 200.8n {vdd} 250.3n {vdd} 250.8n 0 300.3n 0 300.8n {vdd} 350.3n {vdd} 350.8n 0 400.3n 0 400.8n {vdd} 450.3n {vdd} 450.8n 0 500.3n 0 500.8n {vdd} 550.3n {vdd} 550.8n 0 600.3n 0 600.8n {vdd} 650.3n {vdd} 650.8n 0 700.3n 0 700.8n {vdd} 750.3n {vdd} 750.8n 0 800.3n 0 800.8n {vdd} 850.3n {vdd} 850.8n 0 900.3n 0 900.8n {vdd} 950.3n {vdd} 950.8n 0 1000.3n 0 1000.8n {vdd} 1050.3n {vdd} 1050.8n 0)
Rxfer xfer XFER 50
Vselp selp 0 PWL(0n 0 1075.3n 0 1075.8n {vdd})
Rselp selp SELP 50
Vselz selz 0 PWL(0n {vdd} 1075.3n {vdd} 1075.8n 0)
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

.control
save v(OUTP) v(OUTN) v(PH2) v(VDD)
tran 100p 1156n 1000n
meas tran supply find v(VDD) at=1000n
let half = supply/2
meas tran tstart when v(PH2)=$&half rise=1 td=1070n
let residue = v(OUTP)-v(OUTN)
meas tran vfinal find residue at=1154n
meas tran vstrobe find residue at=1099.5n
* Settle to 0.1 % of the 0.6 V differential full scale.
let err = abs(residue-vfinal)
let band = 0.6m
meas tran tlast when err=$&band cross=last from=$&tstart to=1154n
let time_ns = (tlast - tstart)*1e9
let error_mv = (vstrobe - vfinal)*1e3
let residue_mv = vfinal*1e3
print time_ns error_mv residue_mv
.endc

.end
