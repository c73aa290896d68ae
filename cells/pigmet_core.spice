* Pigmet analog core
* The OTA inverts from each input to the output of the same name, so the P-side
* summing node, where the P-side capacitors' top plates meet, goes to its INN.
.subckt pigmet_core VDD VSS VINP VINN VREFP VREFN VCM VCMI IBIAS VRP VRN CLK
+ SAMPLE XFER SELP SELZ SELN D1 D2 F1 F2 OUTP OUTN
Xclock VDD VSS CLK PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB STROBE STROBEB pigmet_clockgen
Xinputp VDD VSS TRACK VINP SMPP pigmet_bootswitch
Xinputn VDD VSS TRACK VINN SMPN pigmet_bootswitch
Xmdac VDD VSS SMPP SMPN SUMP SUMN OUTP OUTN VREFP VREFN VCM VCMI PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB
+ SAMPLE XFER SELP SELZ SELN TRACK pigmet_mdac
Xota VDD VSS SUMN SUMP OUTP OUTN VCM IBIAS PH1 PH2 pigmet_ota
Xsubadc VDD VSS OUTP OUTN VREFP VREFN VCM VRP VRN STROBE D1 D2 F1 F2 pigmet_subadc
.ends pigmet_core
