* Pigmet 1.5-bit MDAC
.subckt pigmet_mdac VDD VSS SMPP SMPN SUMP SUMN OUTP OUTN VREFP VREFN VCM VCMI PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB SAMPLE XFER SELP SELZ SELN TRACK

* select inputs
Xinselpn selpb SELP VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ only load on the logic bridge
Xinselpp selpb SELP VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ only load on the logic bridge
Xbfselpn selpi selpb VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ fans out to the gates below
Xbfselpp selpi selpb VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ fans out to the gates below
Xinselzn selzb SELZ VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ only load on the logic bridge
Xinselzp selzb SELZ VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ only load on the logic bridge
Xbfselzn selzi selzb VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ fans out to the gates below
Xbfselzp selzi selzb VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ fans out to the gates below
Xinselnn selnb SELN VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ only load on the logic bridge
Xinselnp selnb SELN VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ only load on the logic bridge
Xbfselnn selni selnb VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ fans out to the gates below
Xbfselnp selni selnb VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ fans out to the gates below

* Latch SAMPLE while PH2 is high and XFER while PH1 is high. The logic moves them
* at the clock edge, up to a nanosecond before the phase that they gate has fallen.
Xinsamplen samplen SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ only load on the logic bridge
Xinsamplep samplen SAMPLE VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ only load on the logic bridge
Xlasamplen samplen PH2 samplel VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ latch input
Xlasamplep samplen PH2B samplel VDD sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ latch input
Xlqsamplen samplei samplel VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ fans out to the gates below
Xlqsamplep samplei samplel VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ fans out to the gates below
Xlfsamplen samplef samplei VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
Xlfsamplep samplef samplei VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
Xlksamplen samplef PH2B samplel VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper closes the loop
Xlksamplep samplef PH2 samplel VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper closes the loop
Xlbsamplen sampleb samplei VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ complement for the gates below
Xlbsamplep sampleb samplei VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ complement for the gates below
Xinxfern xfern XFER VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ only load on the logic bridge
Xinxferp xfern XFER VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ only load on the logic bridge
Xlaxfern xfern PH1 xferl VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ latch input
Xlaxferp xfern PH1B xferl VDD sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ latch input
Xlqxfern xferi xferl VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ fans out to the gates below
Xlqxferp xferi xferl VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ fans out to the gates below
Xlfxfern xferf xferi VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
Xlfxferp xferf xferi VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
Xlkxfern xferf PH1B xferl VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper closes the loop
Xlkxferp xferf PH1 xferl VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper closes the loop
Xlbxfern xferb xferi VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ complement for the gates below
Xlbxferp xferb xferi VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ complement for the gates below

* sample gate and track output
Xgtrkna trkn PH1 gtrk_x VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives two buffers
Xgtrknb gtrk_x samplei VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives two buffers
Xgtrkpa trkn PH1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives two buffers
Xgtrkpb trkn samplei VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives two buffers
Xdtrktn trk trkn VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ switch gate driver
Xdtrktp trk trkn VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ switch gate driver
Xdtrkcn trkb trk VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ complement for the PMOS halves
Xdtrkcp trkb trk VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ complement for the PMOS halves
* Slow the TRACK edges. A fast edge kicks the bootstrapped switches' inputs past the rails.
Xdtrackn TRACK trkn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, with the load below
Xdtrackp TRACK trkn VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weak, with the load below
Xctrack TRACK VSS sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6 $ 150 fF, about a 2.4 ns edge at tt

* Delay the rise of phase 1 by about 2 ns. C1's bottom plate rests at VCM for
* that time before it joins the output, which halves the charge that the OTA must
* return to the output after an amplify phase.
Xrph1d PH1 ph1r VSS sky130_fd_pr__res_high_po w=0.35 l=24 $ about 2 ns with the cap below
Xcph1d ph1r VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF
Xph1dan ph1db ph1r VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, slow input edge
Xph1dap ph1db ph1r VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small, slow input edge
Xph1dbn ph1d ph1db VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ restores the edge
Xph1dbp ph1d ph1db VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ restores the edge

* C1 to output in the transfer and the hold
Xgc1ana c1x PH2 gc1a_x VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ logic load only
Xgc1anb gc1a_x xferi VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ logic load only
Xgc1apa c1x PH2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ logic load only
Xgc1apb c1x xferi VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ logic load only
Xgc1bna c1y PH1 gc1b_x VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ logic load only
Xgc1bnb gc1b_x sampleb gc1b_y VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ logic load only
Xgc1bnc gc1b_y ph1d VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ logic load only
Xgc1bpa c1y PH1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ logic load only
Xgc1bpb c1y sampleb VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ logic load only
Xgc1bpc c1y ph1d VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ logic load only
Xgc1ona c1sel c1x gc1o_x VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ or of the two terms
Xgc1onb gc1o_x c1y VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ or of the two terms
Xgc1opa c1sel c1x VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ or of the two terms
Xgc1opb c1sel c1y VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ or of the two terms
Xgc1in c1on c1sel VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the buffer pair
Xgc1ip c1on c1sel VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the buffer pair
Xdc1otn c1o c1on VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch gate driver
Xdc1otp c1o c1on VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch gate driver
Xdc1ocn c1ob c1o VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ complement for the PMOS halves
Xdc1ocp c1ob c1o VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ complement for the PMOS halves

* C2 to output whenever the input is not tracked
* Hold C2 on the output through the non-overlap after the transfer, so the OTA never runs without feedback there.
Xgc2ona c2on PH2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ complement of PH2 or not SAMPLE
Xgc2onb c2on sampleb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ complement of PH2 or not SAMPLE
Xgc2opa c2on PH2 gc2o_x VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ complement of PH2 or not SAMPLE
Xgc2opb gc2o_x sampleb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ complement of PH2 or not SAMPLE
Xdc2otn c2o c2on VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ switch gate driver
Xdc2otp c2o c2on VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ switch gate driver
Xdc2ocn c2ob c2o VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ complement for the PMOS halves
Xdc2ocp c2ob c2o VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ complement for the PMOS halves

* reference selects in the amplify phase
Xgrefpna refpx PH2 grefp_x VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic load only
Xgrefpnb grefp_x xferb grefp_y VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic load only
Xgrefpnc grefp_y selpi VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic load only
Xgrefppa refpx PH2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic load only
Xgrefppb refpx xferb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic load only
Xgrefppc refpx selpi VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic load only
Xdrefptn refp refpx VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ switch gate driver
Xdrefptp refp refpx VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ switch gate driver
Xdrefpcn refpb refp VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ complement for the PMOS halves
Xdrefpcp refpb refp VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ complement for the PMOS halves
Xgrefzna refzx PH2 grefz_x VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic load only
Xgrefznb grefz_x xferb grefz_y VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic load only
Xgrefznc grefz_y selzi VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic load only
Xgrefzpa refzx PH2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic load only
Xgrefzpb refzx xferb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic load only
Xgrefzpc refzx selzi VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic load only
Xgprena prex PH1 gpre_x VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge at the start of a hold
Xgprenb gpre_x sampleb gpre_y VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge at the start of a hold
Xgprenc gpre_y ph1db VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge at the start of a hold
Xgprepa prex PH1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge at the start of a hold
Xgprepb prex sampleb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge at the start of a hold
Xgprepc prex ph1db VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge at the start of a hold
Xdrefztna refz refzx gdrefz_x VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ switch gate driver, or of both selects
Xdrefztnb gdrefz_x prex VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ switch gate driver, or of both selects
Xdrefztpa refz refzx VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ switch gate driver, or of both selects
Xdrefztpb refz prex VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ switch gate driver, or of both selects
Xdrefzcn refzb refz VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ complement for the PMOS halves
Xdrefzcp refzb refz VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ complement for the PMOS halves
Xgrefnna refnx PH2 grefn_x VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic load only
Xgrefnnb grefn_x xferb grefn_y VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic load only
Xgrefnnc grefn_y selni VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic load only
Xgrefnpa refnx PH2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic load only
Xgrefnpb refnx xferb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic load only
Xgrefnpc refnx selni VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic load only
Xdrefntn refn refnx VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ switch gate driver
Xdrefntp refn refnx VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ switch gate driver
Xdrefncn refnb refn VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ complement for the PMOS halves
Xdrefncp refnb refn VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ complement for the PMOS halves

* summing node reset in the track phase
Xgsvcna svcn PH1E gsvc_x VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ logic load only
Xgsvcnb gsvc_x samplei VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ logic load only
Xgsvcpa svcn PH1E VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ logic load only
Xgsvcpb svcn samplei VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ logic load only
Xdsvcn svc svcn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two 10 um NMOS gates
Xdsvcp svc svcn VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two 10 um NMOS gates

* transfer load
Xgldna ldonn PH2 gld_x VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ logic load only
Xgldnb gld_x xferi VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ logic load only
Xgldpa ldonn PH2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ logic load only
Xgldpb ldonn xferi VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ logic load only
Xdldtn ldon ldonn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch gate driver
Xdldtp ldon ldonn VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch gate driver
Xdldcn ldonb ldon VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ complement for the PMOS halves
Xdldcp ldonb ldon VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ complement for the PMOS halves

* The amplify loop has 305 ohm in series with C1 and 240 ohm with C2 at ss_cold,
* about 0.3 ns each against a loop time constant near 3 ns.

* capacitors, side p
Xc1p c1tp c1bp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ C1 1 pF, top plate to the summing side
Xc2p SUMP c2bp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ C2 1 pF
Xclp loadp VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.5 pF transfer load

* sample the input, side p
Xsmp1pn SMPP trk c1bp VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 480 ohm at ss_cold
Xsmp1pp SMPP trkb c1bp VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 480 ohm at ss_cold
Xsmp2pn SMPP trk c2bp VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 480 ohm at ss_cold
Xsmp2pp SMPP trkb c2bp VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 480 ohm at ss_cold

* bottom plates to the output, side p
Xc1opn c1bp c1o OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 480 ohm at ss_cold
Xc1opp c1bp c1ob OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 480 ohm at ss_cold
Xc2opn c2bp c2o OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 240 ohm at ss_cold, in the loop
Xc2opp c2bp c2ob OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 240 ohm at ss_cold, in the loop

* reference levels, side p
Xrupp c1bp refpb VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 240 ohm at 1.1 V, ss_cold, in the loop
Xrdnp c1bp refn VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 65 ohm at 0.5 V, ss_cold, in the loop
Xrzpn c1bp refz VCM VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 240 ohm at 0.8 V, ss_cold, in the loop
Xrzpp c1bp refzb VCM VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 240 ohm at 0.8 V, ss_cold, in the loop

* top plates, side p
Xt1vp c1tp PH1E VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 130 ohm at ss_cold
Xt1sp c1tp PH2E SUMP VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 65 ohm at ss_cold, in the loop
Xsvp SUMP svc VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 130 ohm at ss_cold

* output reset and transfer load, side p
Xovpn OUTP trk VCM VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 980 ohm at ss_cold, a whole phase to reset
Xovpp OUTP trkb VCM VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 980 ohm at ss_cold, a whole phase to reset
Xolpn OUTP ldon loadp VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 480 ohm at ss_cold
Xolpp OUTP ldonb loadp VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 480 ohm at ss_cold
Xlvpn loadp PH1 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 980 ohm at ss_cold
Xlvpp loadp PH1B VCM VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 980 ohm at ss_cold

* estimated wire load
Cwph1d ph1d VSS 2f
Cwprex prex VSS 2f
Cwc1bp c1bp VSS 4f
Cwc2bp c2bp VSS 4f
Cwc1tp c1tp VSS 3f
Cwsump SUMP VSS 3f
Cwoutp OUTP VSS 6f
Cwloadp loadp VSS 2f

* capacitors, side n
Xc1n c1tn c1bn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ C1 1 pF, top plate to the summing side
Xc2n SUMN c2bn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ C2 1 pF
Xcln loadn VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.5 pF transfer load

* sample the input, side n
Xsmp1nn SMPN trk c1bn VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 480 ohm at ss_cold
Xsmp1np SMPN trkb c1bn VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 480 ohm at ss_cold
Xsmp2nn SMPN trk c2bn VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 480 ohm at ss_cold
Xsmp2np SMPN trkb c2bn VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 480 ohm at ss_cold

* bottom plates to the output, side n
Xc1onn c1bn c1o OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 480 ohm at ss_cold
Xc1onp c1bn c1ob OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 480 ohm at ss_cold
Xc2onn c2bn c2o OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 240 ohm at ss_cold, in the loop
Xc2onp c2bn c2ob OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 240 ohm at ss_cold, in the loop

* reference levels, side n
Xrupn c1bn refnb VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 240 ohm at 1.1 V, ss_cold, in the loop
Xrdnn c1bn refp VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 65 ohm at 0.5 V, ss_cold, in the loop
Xrznn c1bn refz VCM VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 240 ohm at 0.8 V, ss_cold, in the loop
Xrznp c1bn refzb VCM VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 240 ohm at 0.8 V, ss_cold, in the loop

* top plates, side n
Xt1vn c1tn PH1E VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 130 ohm at ss_cold
Xt1sn c1tn PH2E SUMN VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 65 ohm at ss_cold, in the loop
Xsvn SUMN svc VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 130 ohm at ss_cold

* output reset and transfer load, side n
Xovnn OUTN trk VCM VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 980 ohm at ss_cold, a whole phase to reset
Xovnp OUTN trkb VCM VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 980 ohm at ss_cold, a whole phase to reset
Xolnn OUTN ldon loadn VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 480 ohm at ss_cold
Xolnp OUTN ldonb loadn VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 480 ohm at ss_cold
Xlvnn loadn PH1 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 980 ohm at ss_cold
Xlvnp loadn PH1B VCM VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 980 ohm at ss_cold

* estimated wire load
Cwc1bn c1bn VSS 4f
Cwc2bn c2bn VSS 4f
Cwc1tn c1tn VSS 3f
Cwsumn SUMN VSS 3f
Cwoutn OUTN VSS 6f
Cwloadn loadn VSS 2f


.ends pigmet_mdac
