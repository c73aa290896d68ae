* Pigmet bootstrapped sampling switch
.subckt pigmet_bootswitch VDD VSS TRACK IN OUT

* track input
Xtinn trackb TRACK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input stage
Xtinp trackb TRACK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input stage
Xtbufn tracki trackb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lags trackb so the boost starts after the reset ends
Xtbufp tracki trackb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lags trackb so the boost starts after the reset ends

* charge the boost capacitor while off
* Hold the bottom plate at ground until the boosted gate has turned the input
* device on. Released earlier, the plate follows the top plate down while the
* switch gate is charged, and the negative dip overstresses the devices on it.
* Xccb sets the release time, and 140 fF already released the plate too early at ss_cold.
Xcbgn cbg TRACK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, slow release with Xccb, little channel charge
Xcbgp cbg TRACK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset, small to limit the kick from TRACK
Xcbot bot cbg VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ holds the plate while the switch gate charges from it
Xctop top gate VDD top sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ well on the top plate, holds the plate at VDD until the gate rises
Xboost top bot sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF, ten times the gate load

* boost the switch gate while on
Xpass gate pgate top top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow gate rise, so the sampled node follows the input
Xinb bot gate IN VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ pulls the bottom plate up before it dips below ground
Xpon pgate tracki bot VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starts the boost, narrow for little overlap with tracki
Xpfol pgate gate bot VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds pgate at the input once boosted
Xpoff pgate tracki VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ turns the pass device off, narrow like Xpon

* Load pgate, cbg, tracki and trackb. Without the capacitors, the edges kick these
* nodes past the rails through the gate overlaps.
Xcpg pgate VSS sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72 $ 30 fF
Xccb cbg VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 290 fF, holds the bottom plate until the gate is up
Xcti tracki VSS sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 $ 100 fF
Xctb trackb VSS sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 $ 100 fF

* discharge the gate
Xgoff gmid cbg VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow fall, so gmid follows the gate down
* Keep the gate stack two high because the boosted gate reaches VDD plus the input.
Xgprot gate VDD gmid VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt lifts gmid, which splits the drain stress at ss_cold

* sampling switch
Xsw OUT gate IN VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 100 ohm at ss_cold with the boosted gate

* estimated wire load
Cwgate gate VSS 3f
Cwtop top VSS 2f
Cwcbg cbg VSS 1f
Cwout OUT VSS 4f

.ends pigmet_bootswitch
