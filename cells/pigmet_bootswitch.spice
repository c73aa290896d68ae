* Pigmet bootstrapped sampling switch
.subckt pigmet_bootswitch VDD VSS TRACK IN OUT

* track input
Xtinn trackb TRACK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input stage
Xtinp trackb TRACK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input stage
Xtbufn tracki trackb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lags trackb so the boost starts after the reset ends
Xtbufp tracki trackb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lags trackb so the boost starts after the reset ends

* charge the boost capacitor while off
Xcbot bot trackb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ empties the bottom plate in a few ns
Xctop top gate VDD top sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ well on the top plate, tops up in the off phase
Xboost top bot sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF, ten times the gate load

* boost the switch gate while on
Xpass gate pgate top top sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ charges about 40 fF of gate
Xinb bot gate IN VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ pulls the bottom plate up before it dips below ground
Xpon pgate tracki bot VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ starts the boost
Xpfol pgate gate bot VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds pgate at the input once boosted
Xpoff pgate tracki VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the pass device off

* discharge the gate
Xgoff gmid trackb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 1 ns fall
* Keep the gate stack two high because the boosted gate reaches VDD plus the input.
Xgprot gate VDD gmid VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ splits the drain stress

* sampling switch
Xsw OUT gate IN VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 100 ohm at ss_cold with the boosted gate

* estimated wire load
Cwgate gate VSS 3f
Cwtop top VSS 2f
Cwout OUT VSS 4f

.ends pigmet_bootswitch
