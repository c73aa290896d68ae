# Design notes

Each entry is a failure met while building the converter, with its cause and the fix. Each figure names the run that made it and whether it comes from the schematic or from the extracted sub-ADC.

## Sub-ADC

Figures in this section come from the schematic and name the run folder under build/ of the run that made them; the extracted layout's figures are in Layout.

### Design

Each quantizer slice is a StrongARM comparator with a signal pair on the residue and a reference pair on two taps of the threshold ladder, followed by a ready detector, a symmetric arbiter and hold latches for d and f. The replica is two unit front ends (comparator, ready detector and the two decision buffers) joined node for node, so it is an exact copy of a slice front end at twice the width (M = N = 2) with two independent mismatch draws.

| Cell | Contents |
|---|---|
| pigmet_subadc_strongarm | StrongARM with signal and reference pairs, unchanged device list |
| pigmet_subadc_xnor | Ready detector: skewed inverters on OUTA and OUTB, NAND2 and OAI21 forming an XNOR, output inverter, so RDY rests low and rises at a decision |
| pigmet_subadc_front | Comparator, ready detector and the two buffers that feed the d latch |
| pigmet_subadc_slice | Front end, d latch, NAND arbiter gated by STROBE, f latch |
| pigmet_subadc | Ladder, tap decoupling, two slices, the replica's input networks and decoupling, two replica front ends |

The skewed inverters (NMOS 4.5/0.15, PMOS 1.26/1) trip at 0.55 to 0.62 V (tt 0.60, ss_cold 0.56, ss_hot 0.55, ff_cold 0.62, ff_hot 0.57), below the level at which both comparator outputs hang when the input is balanced, 0.72 to 0.74 V at ss_cold and 0.81 to 0.98 V at the other corners (build/scratch/meta_*.sp, schematic, no mismatch, read 0.5 and 1 ns after the strobe). The NAND and the OAI pull-ups switch only in reset and are minimum width, and the OAI's PMOS stack runs in the reverse order of the NAND's, so AI and BI carry equal loads. A decision reaches RDY within 9 ps of the same time whichever output falls (build/scratch/xtry3.py, ±3.5 mV about the trip point at tt, ss_cold and ff_hot).

The replica's signal pair is taken a quarter of the way from VRP and VRN to VREFP and VREFN, so it sits 75 mV either side of 0.8 V like a slice at its threshold and sees three quarters of VRP − VRN on top. Its reference pair comes from a ladder of its own (taps 3 and 5), so its common mode never touches VCM. Each replica input has twice a tap's MIM decoupling.

### Window bench

The window bench is a command bench. It first measures the output impedance of the real amplifier and MDAC held in phase 2 with the DAC at zero (C1 from the reference to the summing node, C2 in feedback), where the comparators decide, by an AC run. It fits each side's arm with R0 in parallel with a capacitor, a series R-L branch and three series RC branches, and drives each of the sub-ADC's residue inputs through one arm. The R-L branch follows the closed-loop output's rise where the loop gain falls (1.42 kΩ and 0.49 µH at tt), which no RC network follows: four RC branches missed ff_cold by 11 %. The bench makes the inductance a gyrator (two 1 mS transconductors on a capacitor of L times 1 µS). The references and VCM come through 10 Ω and VRP and VRN through 50 Ω, as in the converter benches. Then, inside one ngspice run, it trims Vr at 27 °C and 1.62 V from flag counts and measures both windows at the corner's own temperature and supply.

The trip points are found by a 6 mV staircase over ±48 mV and four bisection steps, the last three by a majority of three decisions. The trim then reads the flags at 3.5 mV either side of both trip points and takes the fraction flagged of the comparator whose window is the narrower, so that both windows reach the target at the trim. With the fraction counted over both comparators, the narrower window of ss_hot's mismatch sample 11 closed at 125 °C (build/lead/mm_gy_ss_hot). Because the replica's delay depends on the size of its input, the flag count is V-shaped in Vr, so the search comes down from Vr = +30 mV in 6 mV steps, counts a mixed step again with more decisions, and then bisects and interpolates on the upper branch. At the corner a survey at 1.5 mV pitch over ±9 mV finds each window (extended once where a window reaches its end), and passes of nine levels at 0.25 mV pitch, two decisions each, go across each edge until the fit is precise enough, at most five times. The first decision of each transient only settles the bench and is not used. A temperature change inside one run was checked against a separate run at the other temperature with the same seed: the drain currents of two mismatched devices agreed to all printed digits at 27 °C and 125 °C, before and after an alterparam and reset (build/scratch/tempchk.sp).

The window fit is a maximum-likelihood fit of a rectangle blurred by Gaussian noise to the flag counts. It fails when it does not converge, when its covariance is not finite, when the fitted noise is below a quarter of the level pitch (the edges are then not located), or when the standard error of Vp exceeds a tenth of Vp.

### Results

Extracted sub-ADC, nominal sample, CI run of commit 4301160. Vr is the trimmed difference of the VRP and VRN sources, whose pins sit behind 50 Ω.

| Corner | Vr trim (mV) | Vp comparator 1 (mV) | Vp comparator 2 (mV) | 2Vp (mV) | Decisions | Transient CPU (s) |
|---|---|---|---|---|---|---|
| tt | 3.844 | 3.758 | 3.692 | 7.516 | 299 | 79.9 |
| ss_cold | 4.838 | 3.855 | 4.108 | 8.217 | 274 | 77.6 |
| ss_hot | 5.050 | 2.899 | 3.025 | 6.051 | 274 | 74.0 |
| ff_cold | 2.875 | 4.697 | 3.831 | 9.394 | 274 | 73.1 |
| ff_hot | 2.940 | 3.082 | 3.064 | 6.165 | 249 | 63.6 |

The CPU times come from CI, with the other benches running beside the window bench. The amplifier's AC run adds about 0.4 s. Most of the cost is the tightened charge tolerance (about 0.27 s a decision at tt in that run), which the window needs; the trim's fine counts of 12 decisions a comparator add about 40 decisions a run.

### Mismatch

Twenty fixed-seed samples at each slow corner, extracted sub-ADC, CI run of commit 4301160, every sample measured.

| Corner | 2Vp (mV) | Smallest Vp (mV) | Samples with 2Vp ≤ 8 mV | Vr trim (mV) |
|---|---|---|---|---|
| ss_cold | 5.07 to 13.15 | 2.31 (sample 17) | 8 of 20 | -8.66 to 21.64 |
| ss_hot | 2.02 to 10.10 | 0.78 (sample 10) | 14 of 20 | -8.78 to 20.70 |

Sample 10 spans the row from end to end: 2Vp of 13.15 mV at −40 °C and Vp of 0.78 and 1.01 mV at 125 °C from one trim at 27 °C, so its replica's offset moves about 6 mV against its slices between the two ends.

No window closed, and every sample meets 2Vp ≤ 14 mV. The trim holds Vp near 3.5 mV at 27 °C for the narrower of a sample's two windows, but the replica's offset, although its mismatch draw is the same at every temperature, moves with temperature against the slices', and more so since the bench drives the slices through the amplifier's full arm in phase 2. A replica of lower offset (larger M, or larger input devices) would shrink this drift in proportion, and so would a trim at the corner's temperature, which the tester procedure does not make.

An earlier bench revision with weaker skewed inverters (NMOS 1.5/0.15, PMOS 0.42/1) gave comparators of one sample Vp up to 2.6 times apart at ss_cold (build/mm_ss_cold). Their slow rising edges turned current mismatch into delay mismatch between the slices.

### Crossed corners

Run once from a scratch configuration (build/crossed.toml, not part of the project) that adds these corners to the locked ones. Schematic, nominal sample.

| Corner | Run | Vr trim (mV) | Vp comparator 1 (mV) | Vp comparator 2 (mV) |
|---|---|---|---|---|
| ss, 1.98 V, -40 °C | build/x_ss_hv_cold | 2.000 | 4.204 | 4.118 |
| ss, 1.98 V, 125 °C | build/x_ss_hv_hot | 2.000 | 3.566 | 3.624 |
| ff, 1.62 V, -40 °C | build/x_ff_lv_cold | -0.750 | 3.139 | 3.044 |
| ff, 1.62 V, 125 °C | build/x_ff_lv_hot | -0.656 | 2.726 | 2.923 |
| tt, res high, cap low, -40 °C | build/x_tt_rhcl_cold | 1.313 | 3.887 | 3.553 |
| tt, res high, cap low, 125 °C | build/x_tt_rhcl_hot | 1.313 | 3.079 | 3.056 |
| tt, res low, cap high, -40 °C | build/x_tt_rlch_cold | 0.222 | 4.059 | 3.794 |
| tt, res low, cap high, 125 °C | build/x_tt_rlch_hot | -0.094 | 3.136 | 2.994 |

### Planted fault

The flag swap is planted in both the schematic and the layout script (F1 and F2 cross-wired, and their port labels on the other slice's riser), because the macro's configuration simulates the extracted sub-ADC. The first CI run of this round planted it in the schematic only, and the extracted layout, unchanged, kept window_vp met, so the fault was not caught. The sign-off's faults check also counts a run that gives no value as an error, not as a fail, and the bench first stopped with "Vr = 30 mV does not open the window to the target" and no vp_mv. A die that no Vr opens now fails its trim with that message and is measured at Vr = 30 mV, where each comparator's flag column carries the other comparator's flags and no decision within 9 mV of its trip point is flagged. A closed window is printed as vp_mv = 0, which fails window_vp, and no width_mv is printed for a sample with a closed window, so that the mismatch row, which has only an upper limit, never passes on it. With the patch applied to a copy and its layout rebuilt, the bench at tt printed vp_mv = 0 for both comparators after 91 decisions and 24 CPU-s (build/ftt), against 3.59 and 3.24 mV without it (CI run).

### Decision time

doc/plots/decision_time.py runs the sub-ADC at tt, ss_cold and ff_hot with DC inputs, bisects the trip point of slice 2 and of the replica, and then times strobe to RDY from 0.1 to 100 mV above each trip point. It writes doc/plots/decision_time.png and keeps its runs and a table in build/decision_time. The delay stays logarithmic down to 0.1 mV at every corner.

| Input (mV) | tt slice / replica (ps) | ss_cold slice / replica (ps) | ff_hot slice / replica (ps) |
|---|---|---|---|
| 0.1 | 1062 / 1070 | 2255 / 2285 | 834 / 839 |
| 1 | 927 / 932 | 1567 / 1579 | 733 / 736 |
| 10 | 801 / 802 | 1231 / 1233 | 633 / 634 |
| 100 | 699 / 700 | 1090 / 1090 | 544 / 545 |

These come from the schematic with ideal DC sources and no mismatch (build/decision_time).

### Failures met

| Run | Failure | Cause | Fix |
|---|---|---|---|
| build/scratch/meta_*.sp | First stage of the ready detector tripped at 0.70 V at ff_cold | NMOS 1/0.15 against PMOS 0.42/0.6 | NMOS 1.5/0.15, PMOS 0.42/1: 0.57 to 0.66 V |
| build/w1_tt | Flags scattered over 10 to 25 mV with no clear window | The transient's default tolerances let the ready edges of slice and replica wander by 10 to 60 ps between decisions, against a slope near 35 ps per e-fold of input | chgtol = 1e-16: the edges then agree within about 1 ps with a run at a 10 ps maximum step (build/scratch/exp_*.sp) |
| study in build/scratch/study2.py | Least-squares fits of sparse flag counts returned Vp on a 0.125 mV grid with an infinite or understated covariance | Weighted least squares on clipped binomial weights, noise collapsing to zero | Maximum-likelihood fit with the covariance from the Fisher information |
| build/w2_tt | Trim walked to ever more negative Vr | The window is V-shaped in Vr about the replica's trip point, and the search assumed it rising | Scan down from +40 mV, then refine on the upper branch |
| build/w3_ss_cold | Impedance fit missed by 0.107 | Three RC branches do not follow the ss_cold impedance above 10 GHz | Four branches and a few starting ladders |
| CI run of commit 47b728f | The window bench at ss_hot and 18 of 40 mismatch samples stopped with a timestep too small where the residue steps | The fitted R-L branch as an inductor element, with the tightened charge tolerance | The inductance is a gyrator on a capacitor; ss_hot's 20 samples then ran (build/lead/mm_gy_ss_hot) |
| build/lead/mm_gy_ss_hot | Comparator 2's window closed at 125 °C in mismatch sample 11 (comparator 1's 0.8 mV), after a trim to 15.7 mV | The trim counted the flags of both comparators together, and at ss_hot every window is about 1.5 mV narrower than at the trim | The trim brings the narrower window to the target; the 20 samples at ss_hot then gave 2Vp of 2.4 to 10.1 mV and at ss_cold 4.5 to 12.7 mV, none closed (scratch copies of the bench) |
| CI run of commit 415f096 | window_vp read 6.148 mV at ff_cold | The same fast die trimmed to 4.59 mV in the ff_cold run and 3.25 mV in the ff_hot run, because each fine count took only 4 decisions a comparator | 12 decisions a comparator in each fine count: the two fast runs then trimmed to 2.875 and 2.94 mV and the five corners read 2.9 to 4.7 mV (build/lead/wt6_*) |
| build/w3_ff_hot, build/w4_ss_cold | Vp 5.96 and 6.31 mV at ff_hot, 2.63 mV at ss_cold, although the replica tracked the slice within a few picoseconds in DC | The trip points came from a 3 mV staircase, and a trip point a few millivolts off flattens the trim's flag count, so the trim landed anywhere within a few millivolts of its target | Bisect the trip points after the staircase, majority of three in the last steps |
| build/w5_ss_hot | Trim scanned past the closed part of the V to -32 mV | A 2-of-4 count at one step read as half, and 8 mV steps can step over the region where fewer than half the target decisions flag | 6 mV steps, and a mixed count is counted again with more decisions |
| build/w5_ss_cold, build/w6_ss_cold, build/x_ss_trim | Vp at ss_cold 0.65 times Vp at ss, 27 °C, and every window centred about 2 mV below its trip point | The ready detector reached RDY 46 ps (tt) to 54 ps (ss_cold) later when OUTB fell than when OUTA fell (build/scratch/xsize.py). The slow rising edges of the skewed inverters turned the OAI21's series PMOS order and the NAND's stack into a direction-dependent delay. The replica always decides one way, so the window's two edges were unequal and scaled with the corner's time constant | Minimum-width NAND and OAI pull-ups, which only act in reset, and the OAI's PMOS stack in the reverse order of the NAND's: both directions within 4 ps at tt, ss_cold and ff_hot |

### Earlier failures

**Hysteresis from the latch load.** With the hold latch's gates on the comparator outputs, D2 stayed high 10 mV below the threshold, because their input capacitance depended on the last decision. An inverter now buffers each output inside the front end, so the replica's front ends carry the same load.

**Threshold error from tap kickback.** With 0.2 pF on the ladder taps, the kickback of the reference pairs moved the taps by 23 and 33 mV and the thresholds by about 10 mV. Each tap now has 1 pF, matched to the load on the residue nodes, so the kickback of the two pairs cancels. About 1 mV of offset is left.

**False flags at reset.** When STROBE fell, the arbiter passed its grant to whichever ready signal fell last, which set F at every strobe fall. The grants are now gated by STROBE, so the flag latch closes before the reset reaches it.

**Weak input pairs at the slow cold corner.** Regular NMOS inputs at 0.8 V common mode carry 1.8 µA at ss, −40 °C, against 18 µA for lvt devices. The input pairs are lvt.

## Layout

The sub-ADC layout is drawn by one Magic Tcl script, layout/pigmet_subadc.tcl, which you run with `make layout`. It places the kit's device generators (the sky130 `_draw` procedures of Magic's technology Tcl) and wires them with plain rectangles at coordinates written in the script. Device sizes are read by name from the schematic, cells/pigmet_subadc.spice, at scale and pair 1, so a size change there is drawn at the next build. Placement and wiring are not taken from the netlist. The script writes build/layout/pigmet_subadc.gds and one .mag file per cell.

### Hierarchy

Each cell is drawn once and placed as often as the schematic needs it.

| Cell | Contents | Placed in |
|---|---|---|
| pm_inv, pm_nand, pm_nor | Inverter, NAND2 and NOR2 at the schematic's gate sizes | slice, front end |
| pm_xnor_skew, pm_xnor_nand, pm_xnor_oai, pm_xnor_out | The ready detector's skewed input inverter, NAND2, OAI21 and output inverter | front end |
| pm_strongarm | Tail, input quad with dummies, cross-coupled latch, four reset PMOS | front end |
| pm_front | Comparator over a gate row with the ready detector and the two output buffers | slice, replica (twice) |
| pm_slice | Front end, then hold latches, arbiter and flag latches in one gate row | top (twice) |
| pigmet_subadc | Slices, replica front ends, buses, resistor networks, MIM capacitors, ports | |

Every gate is a row of columns, an NMOS under a PMOS on one poly gate, between a VSS rail with a continuous substrate tap and a VDD rail with a continuous well tap. The gate contact sits in the gap between the two devices, on whichever side keeps the gap free for the output. Inside a gate all wiring is metal1. The skewed inverter's NMOS, 4.5 um wide in the schematic, is drawn as three parallel single-finger devices of 1.5 um under one poly bar and one metal1 bar, with the long PMOS over the middle finger, and LVS merges the three. The generator's own fingers (nf) were not used, because it contacts alternate fingers on the far side of the diffusion, next to the VSS rail. A pin is a via1 pad, and the level above reaches it in metal2 and joins it on a metal3 track in the channel above the gate row. Buses above the cells run on metal4 and are fed by metal3 risers.

### Comparator

The input quad is one row of ten lvt units, L = 0.4 um, each half of a schematic device, in the order dummy, SIGP, REFM, SIGM, REFP, REFP, SIGM, REFM, SIGP, dummy. Each pair's units share one centroid, and every unit has its source on the left, so the current flows the same way in all of them. The dummies have gate, source and drain on TAIL, so LVS drops them, and the last SIGP drain faces a TAIL strip like every other drain. Each gate riser runs on the source side of its unit, away from the drain riser. The input tracks are ordered SIGP, SIGM, REFP, REFM from the quad's far side, so the gate risers of the X devices and of the Y devices have the same total length. The drain tracks X and Y have one length and lie between two VSS shield tracks. The tail sits above the quad on a metal1 TAIL bar, and the latch and reset devices sit below, with the VDD rail at the bottom of the cell.

The cross-coupled gates are contacted in the gap between the latch's NMOS and PMOS, OUTB at 3.1 um and OUTA at 3.8 um, so the two metal2 cross-overs have equal length. CLK reaches the tail and the resets on one metal3 riser at the left edge.

In the front end's channel, OUTA runs between SETD and RDY, and OUTB between RDY and CLRD, so each comparator output has its own buffer's output as one neighbour. The track from the skewed inverter on OUTB runs on as far as the one from OUTA, so both inverters drive the same wire.

### Replica, strobe and ready

The replica is two instances of pm_front placed edge to edge. OUTA, OUTB, RDY, SETD, CLRD and STROBE run the whole width of pm_front on metal3, so the two instances are joined node for node where they touch, and each replica comparator carries exactly the tracks of a slice's comparator. The four front ends sit in one row, in one orientation, in the order slice 1, replica, replica, slice 2. STROBE is the top track of every front end and is joined across the gaps on the same metal3 track, so every comparator's CLK riser and strobe wire are the same.

RDYREF leaves the replica at the seam between its two front ends and runs to both arbiters on a metal4 line between two VSS lines, so it does not couple into the residue bus. Each of the replica's two ready detectors drives half of that wire. A slice's detector therefore gets the same metal2 riser at its own arbiter input and a shielded metal4 line whose length (39 um for slice 1, 54.5 um for slice 2) was set so that its extracted capacitance equals half of RDYREF's.

### Passives

The three resistor chains (threshold ladder, replica reference ladder, and the replica's two input networks) are one row of 24 res_high_po units of 2.85 um by 13 um, joined as serpentines with the taps at the bottom, next to the buses, and the ends at the top on a VREFN and a VREFP metal2 line. Each chain takes the size of its own schematic resistors. The ten MIM capacitors stand in two rows of five above the resistors. The lower row's top plates drop straight to the bus region on metal4, and the upper row's come down through the gaps between the lower capacitors. The bottom plates are joined on metal3 and tied to the comparator VSS rails of the replica and of slice 2. The capacitor positions assume the schematic's 22 um by 22 um capacitors.

### Ports

Every port is labelled on metal in the top cell, in the schematic's order.

| Port | Layer | Place |
|---|---|---|
| VDD, VSS | metal1 | Gate-row rails between slice 1 and the replica |
| RESP, RESN | metal4 | Left end of their buses |
| VREFP, VREFN | metal2 | Left end of the resistor lines |
| VCM | metal2 | A short piece left of the resistors; the schematic connects nothing to VCM |
| VRP, VRN | metal1 | Top heads of the replica input chains |
| STROBE | metal3 | Strobe track between slice 1 and the replica |
| D1, D2, F1, F2 | metal3 | Tops of the slices' output risers |

### Results

The layout figures come from `signoff run signoff/pigmet_subadc.toml --only drc,lvs,pex,spec,faults -j 2` (logs in build/signoff/pigmet_subadc), on the layout of the commit that carries this text. DRC passes in the kit's KLayout deck and in Magic's full rules, LVS matches, extraction gives capacitance only, and the planted quad fault fails LVS.

| Figure | Value |
|---|---|
| pigmet_subadc.area_um2 | 18,803 um2, set by the ten MIM capacitors |
| pigmet_subadc.wiring_fF | 1,280 fF |
| X and Y of a comparator | 10.07 and 9.92 fF |
| OUTA and OUTB of a slice, and half of the replica's | 12.07 and 12.31 fF, 12.06 and 12.34 fF |
| AI and BI of a ready detector | 7.29 and 7.16 fF |
| GRANT and GRANTREF of an arbiter | 5.70 and 5.80 fF |
| Ready of slice 1 and slice 2, half of RDYREF | 20.21, 20.14 and 20.15 fF |

Node capacitances are the sums of the extracted capacitors on each net of slice 1.

**Window row of the sub-ADC's own configuration.** The window bench first listed the amplifier and MDAC as cells, because it fits their hold impedance from an AC run, and those two blocks are not drawn. The spec check of the analog configuration therefore judged window_vp on the schematic only and failed it with "pigmet_ota, pigmet_mdac has no layout yet", although its six values, 2.389 to 4.046 mV, were those of the extracted column below (`signoff run signoff/pigmet_subadc.toml --only drc,lvs,pex,spec,faults -j 2`). The configuration now runs the bench with `--network benches/amplifier_network.json`, the same fit stored at every corner by benches/amplifier_network.py (`make network`), so it lists the sub-ADC alone. The macro's configuration still fits the amplifier in each run.

The table comes from one run per corner of `signoff sim build/pigmet-layout.toml window --corner C --samples 0 -j 1`, where build/pigmet-layout.toml is signoff/pigmet.toml with a layout entry for pigmet_subadc. In the extracted column the sub-ADC is the extracted layout of this commit and the amplifier and MDAC are schematics. The schematic column is the same bench with `--schematic`. Vp is given for comparator 1, then comparator 2.

| Corner | Extracted: Vr trim; Vp | Schematic: Vr trim; Vp | Runs |
|---|---|---|---|
| tt | 4.03 mV; 3.59 and 3.24 mV | 1.03 mV; 3.89 and 3.58 mV | build/win7-layout-tt, build/win7-schematic-tt |
| ss_cold | 5.06 mV; 3.65 and 4.05 mV | 1.31 mV; 3.25 and 3.12 mV | build/win7-layout-ss_cold, build/win7-schematic-ss_cold |
| ff_hot | 3.25 mV; 3.08 and 2.39 mV | 0.15 mV; 3.57 and 3.43 mV | build/win7-layout-ff_hot, build/win7-schematic-ff_hot |

Every Vp lies within 1.5 to 6 mV. The extracted layout needs about 3 to 4 mV more Vr trim than the schematic at every corner, and its comparators trip 1.2 to 1.7 mV above the schematic's (centres -140.92 and +143.83 mV at tt, against -142.51 and +142.48 mV). The remaining X and Y imbalance of 0.15 fF pulls the trip point that way. The two comparators' Vp differ by up to 0.7 mV on the layout, against 0.3 mV on the schematic.

### Failures met and their fixes

- Coordinates given in Magic's internal units landed at half size after the first generator call, because the generators refine the internal grid. Every coordinate is now passed with its unit (Magic DRC of the gate cells).
- A device cell drawn from inside another cell was saved over its parent, because the parent was looked up with `cellname list self`, which does not return the edit cell. The script now keeps the edit cell's name itself.
- Taps drawn to the very ends of a gate cell failed licon.7, li.5 and diff/tap.10 at the cell's edges. The taps stop 0.2 um short of each end.
- The L = 0.6 um PMOS gate of the skewed inverter, drawn down into the gap, came within 0.015 um of the gate pad (poly.2). Only an NMOS-width poly strip now runs through the gap.
- The OAI21's shared source line left a notch against its bridge (met1.2). The riser now overlaps the bridge.
- Input risers of the comparator at 0.6 um pitch and channel tracks at 0.6 um pitch failed met3.2 at their via pads. Risers are now at 0.75 um and tracks at 0.7 um. Lone via stacks failed met3.6 and carry a 0.5 um metal3 pad.
- The vertical substrate taps beside the quad met the VSS rail's contacts at 0.065 um (mcon.2). Their contacts stop 0.45 um short.
- The gate row of a slice starts 1.1 um after the front end's, too close for two wells (nwell.2a). The well is filled across the gap.
- Netgen on the comparator alone found one SIGP unit with a floating drain: the X track started at the reset's riser, right of the first unit. It now starts at the first unit's drain.
- After the merge of the new skewed inverter sizes (L = 1 um), the inverter was drawn 0.5 um too far left and failed diff/tap.3 and met1.2: the size was read as the integer 1, and L/2 became 0. Sizes are now read as reals.
- With the wider front end, the well fill between the replica's two comparators became a 0.8 um sliver (nwell.1, nwell.4, hvi.5). The fill now spans the gap between the two wells exactly.
- A VSS riser for the capacitors ran 0.3 um from a capacitor riser (met3.2), and one replica REFP riser shared its place with a REPSIGM capacitor riser over the buses, which would have shorted the two. The capacitor and resistor rows were moved and the VSS risers placed clear of the other risers.
- The skewed inverter's output via left a 0.13 um notch against the PMOS drain riser (met1.2, both deck and Magic). The output bar is as tall as the via pad.
- The first layout that passed DRC and LVS gave X and Y 8.73 and 7.45 fF, and the window bench at tt needed a Vr trim of 13.8 mV against 2.0 mV on the schematic (build/window-layout, build/window-schematic-tt, an earlier schematic of the ready detector). The Y track was shorter than X, X's last drain faced a VSS dummy, and the SIGP gate risers ran 2.4 um beside their drains against 1.2 um for SIGM. Equal X and Y tracks between shields, dummies on TAIL, gate risers on the source side and the reordered input tracks brought X and Y to 10.07 and 9.92 fF, and the trim to 7.5 mV (build/window-layout-tt2).
- Moving the quad up for the shield tracks left an old assignment of the quad's height in the loop, which put every quad gate pad inside its diffusion. DRC failed on licon, poly and diff rules, and LVS shorted RESP to RESN. The stale line was removed.
- RDYREF first ran next to the RESP bus, with 7.1 fF of coupling into the residue input, and each replica detector drove 17.9 fF of wire against 9.1 fF for a slice's detector. RDYREF now runs between VSS lines, and each slice's ready carries a matching riser and line. With both changes the trim at tt came to 3.1 mV (build/window-layout-tt3).
- The merged ready detector left AI with 5.85 fF and BI with 5.14 fF, because the AI track is 5 um longer. The BI track now runs on as far.
- GRANTREF carried 6.76 fF against 5.12 fF on GRANT, and ran beside STROBEB, because the arbiter sat left of both gating NORs. The arbiter now sits between them, on two neighbouring tracks with nothing else beside them: 5.70 and 5.80 fF.
- After the merge of the 4.5 um skewed NMOS, the wider front ends put an upper capacitor riser 0.5 um from a replica REFP riser over the buses (met3.2), and a capacitor VSS riser onto slice 2's VSS via stack (via.2, via2.2). The capacitor and resistor rows moved to 31 um and 37.5 um, and the VSS risers are now placed from each comparator's own origin.

## Residue amplifier

**PMOS threshold.** The kit's pfet_01v8 has |Vth| near 0.95 V in these models, which leaves no room for a tail source at 1.62 V. Every PMOS of the amplifier is pfet_01v8_lvt.

**Noise from the current sources.** The first cut's noise factor was 8.7 at tt, three quarters of it from the NMOS folding sources. In these models an NMOS current source makes about twice the thermal noise that its gm suggests, at any length, and the input pair's gm/Id stays near 14 whatever its width, so the noise factor is set by the current ratios and the voltage that each source spends on its own noise. Each folding source is a wide NMOS on a res_high_po degeneration of 0.22 V at tt (XRNF1, XRNF2), biased by a one-eighteenth copy under a cascode copy of matched density. Each top source is one res_high_po unit under the PMOS cascode (XRPS1, XRPS2). At the same headroom a resistor is quieter than a degenerated PMOS source, and the top sources' share fell from about 0.29 to 0.16. The replica (XRPB1 to XRPB5, XMPBK) runs 8 µA through five units in series, so each top source carries 40 µA with 0.24 V across it at tt. The tail has 29 units of 10 µA, so the input pair carries 145 µA a side.

The ota bench reads the noise factor (total input noise density over the input pair's own thermal share) at 40 MHz, on the thermal floor. At 10 MHz the folding sources' flicker noise adds about 0.1, and above about 60 MHz the fold-node capacitance lets the cascodes' noise through. The bench also prints the MDAC's thermal noise referred to the input by a phase-by-phase count: the track phase's kT/C on C1 and C2, the transfer loop's integrated output noise, and for each later cycle the hold loop's output noise, kT/C1 and the amplify loop's output noise, divided by G² = 4 a cycle. These are the three lines of the architecture's thermal budget (track 0.6e-8, transfer 2.1e-8, later cycles 2.5e-8 V² at 125 °C for a noise factor of 1.5). At ff_hot the count gives 0.55e-8, 1.64e-8 and 2.35e-8 V². The count is conservative because it takes each loop's whole output noise, although only part of it stays on C2. The poly resistors make noise in .noise. All figures are estimates from .noise (schematic, runs `build/signoff/v3_ota_*`):

| Corner | Noise factor at 40 MHz | Input noise (nV/√Hz) | MDAC thermal noise (V²) |
|---|---|---|---|
| tt | 1.91 | 4.43 | 2.87e-8 |
| ss_cold | 1.92 | 3.28 | 1.83e-8 |
| ss_hot | 1.78 | 5.76 | 3.59e-8 |
| ff_cold | 2.03 | 3.49 | 2.39e-8 |
| ff_hot | 1.94 | 6.05 | 4.54e-8 |

At the crossed corners (ss at 1.98 V, ff at 1.62 V, and each process with the opposite resistor and capacitor corner, runs `build/signoff/v3_ota_*_vdd*` and `build/signoff/v3x_ota_*`) the noise factor is 1.75 to 1.98 at 125 °C and up to 2.17 at −40 °C.

**Slow creep after the amplify step.** With the first cut's bias lines, the residue came within about 1 mV of its final value inside the amplify phase and then crept, so the step took 25 to 31 ns at ss_cold, ff_cold and ff_hot. In the full step the input pair sends the whole tail current (235 µA then) into one fold node, more than its folding source sinks, so that node flew up by 0.2 to 0.7 V until the input device left saturation. Through the gate overlaps of the folding sources and cascodes this kicked VBNF by up to 50 mV and VBNC by up to 80 mV. The folding currents moved by about 20 % and the output common mode by up to 80 mV. The common-mode loop, with a 1 pF tail gate behind 60 fF sense capacitors, crossed unity at only 21 to 26 MHz and pulled it back with a time constant near 8 ns. Because the gain falls near the ends of the swing, the common-mode error reached the residue at about 0.04 mV per mV. VBNF and VBNC now carry 4 pF and 2 pF MOS capacitors (XMCNF, XMCNC), which turn the kicks into small, slow errors that the common-mode loop removes. The tail is a short device (L = 0.5 µm) under a cascode (XMPTC), and the sense capacitors are 100 fF, so the common-mode loop crosses unity at 54 to 91 MHz. A side's fold node still flies in a full step, and the cascoded tail then steers its excess current to the other side, so both outputs slew at the top sources' current and the common mode stays put.

**Folding node headroom.** The fold node must stay low enough that the NMOS cascode is saturated at a 0.5 V output, and high enough for the degeneration drop and the folding source's saturation voltage. A triode device and a copy of the degeneration under the cascode bias replica (XMNBT, XRNB) set it at 0.27 V (ff_cold) to 0.36 V (ss_hot), which holds the folding source at the edge of saturation. The folding sources are short (L = 0.35 µm) for a low saturation voltage on little drain area. The degeneration drop itself follows the resistor corner and temperature, from 0.19 V at ff_cold to 0.25 V at ss_hot. The top resistors leave the PMOS cascode 0.23 V at a 1.1 V output at ss_hot. These levels are from an operating-point probe of the amplifier alone (scratch deck, schematic).

**Gain over the swing (open at ss_hot).** At the ends of the 0.8 ± 0.3 V swing the cascodes near their saturation edge, and at 125 °C that edge lies at 0.10 to 0.13 V whatever their width, because they run near weak inversion. The ota bench measures the gain curve on an open-loop amplifier whose output common mode is held at VCM through the load's midpoint (RMID), with the feedback gate set to the level at which the midpoint carries no current. It solves for the inputs that put the differential output at 0 and ±0.6 V and prints the large-signal gain at ±0.6 V relative to the small-signal gain at zero (gain_pos, gain_neg), the smaller incremental ratio at either end (gain_edge), and gain_droop_pct, the larger relative drop of the two polarities. The calibration removes a linear gain error only, so this droop becomes distortion, and the architecture allows 5 %.

Before this change the amplifier dropped 12.0 % at ss_hot, where the NMOS cascode had 0.11 V at a 0.5 V output and the PMOS cascode 0.18 V at 1.1 V, and 5.2 % at ff_hot. Wider or longer cascodes made it worse, because they raise the gain at mid-swing more than at the ends. Three changes give both cascodes room without new noise. The top sources carry 40 µA instead of 50 µA through the same resistors, so their drop falls by a fifth while their current noise (4kT/R) stays. The tail takes over those 20 µA (29 units instead of 27), so the input pair carries 145 µA a side, the supply current is unchanged and the noise factor moves by less than 0.02. The fold node sits 25 mV lower (XMNBT wider) over short folding sources. The cost is the slew current, which adds 0.4 to 3.1 ns to the settling times, and 1 to 2° of phase margin. Figures from the ota bench (schematic, runs `build/signoff/g4_ota_*` before and `build/signoff/v3_ota_*` after):

| Corner | gain_droop_pct before | gain_droop_pct after | gain_pos / gain_neg after | gain_edge after |
|---|---|---|---|---|
| tt | 2.48 | 2.09 | 0.980 / 0.979 | 0.92 |
| ss_cold | 2.47 | 1.84 | 0.983 / 0.982 | 0.93 |
| ss_hot | 12.02 | 6.26 | 0.938 / 0.937 | 0.74 |
| ff_cold | 1.42 | 1.37 | 0.987 / 0.986 | 0.95 |
| ff_hot | 5.22 | 3.63 | 0.970 / 0.964 | 0.87 |

At ss_hot the droop still misses 5 %. Top sources of 35 µA gave 5.58 % there with 22.1 ns of settling at ss_hot and 64.3° at ss_cold (runs `build/signoff/f3_*`). A scratch deck reached 5.1 % only by also lowering the degeneration and top drops by a fifth, at a noise factor of 2.11 at ff_hot and 36.8 dB of gain. The crossed corner ff at 1.98 V and 125 °C with resistors high is the worst at 10.3 % (17.5 % before this change, runs `build/signoff/v3x_ota_ff_highrc_hot` and `build/signoff/b0x_ota_ff_highrc_hot`). There the folding current is 213 µA against 186 µA at ss_hot, and the degeneration drops 0.29 V. The two mirrors that feed the folding replica (XMNPB from IBIAS, XMPNF from XMPREF) run at larger drain voltages than their diodes and add 6 and 9 % at that corner (operating-point probe, scratch deck). Drain-matched mirrors would take about 35 mV off the drop, but they also take current from the input pair at the fast corners, where the noise factor is closest to 2, and they were not tried.

**Common-mode loop with no DC path.** An operating point left the feedback gate floating, and at ss_hot it started at 0.08 V, which turned the tail fully on. The loop then took more than 1 µs to recover. Two back-to-back minimum PMOS (XMPLK1 and XMPLK2) now leak the gate to VBREF, and every operating point starts it at the tail bias. In the ota bench the inductors to VBREF hold it instead.

**Static common-mode offset.** The first cut held its output common mode 22.7 mV off at ff_cold, because the tail's diode reference had Vsd = Vsg, near 0.6 V, against up to 1.38 V on the tail, and channel-length modulation passed the difference one to one. The tail and its reference unit now both sit under cascodes (XMPTC, XMPTRC) whose gates hang 0.3 V below the reference gate on XRTB, so both bottom devices see the same Vsd of about 0.35 to 0.41 V. The folding and top sources have matched replicas, and the tail's 29 units match twice the folding less the top current, so only the ratio of those currents to the reference is left. startup.cm_error_mv is 1.21, 3.57, 1.39, 4.27 and 4.98 mV at tt, ss_cold, ss_hot, ff_cold and ff_hot, and 0.27 to 3.03 mV at the supply-crossed corners (schematic, runs `build/signoff/v1_startup_*`).

The ota bench's other figures, schematic, runs `build/signoff/v3_ota_*`:

| Corner | Gain (dB) | Phase margin, amplify / transfer / hold (°) | Common-mode phase margin (°) | Common-mode unity gain (MHz) | Supply (mW) |
|---|---|---|---|---|---|
| tt | 40.02 | 78.4 / 69.5 / 77.6 | 73.3 | 71.7 | 0.780 |
| ss_cold | 41.93 | 76.4 / 66.1 / 74.2 | 74.4 | 74.0 | 0.644 |
| ss_hot | 39.49 | 78.4 / 69.6 / 77.3 | 71.7 | 53.7 | 0.694 |
| ff_cold | 40.54 | 77.9 / 68.7 / 77.1 | 75.2 | 90.7 | 0.882 |
| ff_hot | 37.60 | 79.2 / 71.2 / 78.7 | 75.6 | 60.9 | 0.974 |

The gain is 36.9 dB at ff with 1.62 V and 125 °C, below the 37 dB of the ota_gain row, as it was for the first cut (runs `build/signoff/v3_ota_ff_hot_vdd1.62` and `build/signoff/x4_ota_ff_hot_vdd1.62`). That corner is not one of the row's five. The lowest phase margin at a crossed corner is 63.5° at ss, −40 °C with resistors and capacitors low (65.4° for the first cut, runs `build/signoff/v3x_ota_ss_lowrc_cold` and `build/signoff/b0x_ota_ss_lowrc_cold`).

## MDAC, clock generator and bootstrapped switch

**C1-to-output switch of the wrong polarity.** The gate logic already formed the OR of its two terms, so the driver inverted it and C1 stayed on the output while the input was tracked. It showed as SMP different from VIN. One more inverter fixed it.

**Net-name collision.** The N-side load node shared its name with a gate output, so OUTN was tied to a logic node and the output common mode fell to 0.1 V in transfer. The nets were renamed.

**SAMPLE and XFER glitches.** The logic moves SAMPLE and XFER about 0.3 ns after the clock edge, but PH1 and PH2 fall 0.6 to 1.2 ns after it. TRACK fell before PH1E, which broke bottom-plate sampling, and a TRACK glitch drove SMP to 1.26 V. The MDAC now latches SAMPLE while PH2 is high and XFER while PH1 is high.

**Strobe ahead of the phases.** The strobe rose with the clock, and phase 2's early copy fell 0.12 ns later (phase 2 0.6 ns and phase 1 1.8 ns later at tt), so the slowest decisions, which place the window's edges, resolved while the MDAC left phase 2. The converter's first-cycle windows came out 1.6 times the window bench's and 30 mV outward (Windows in the converter, below). The clock that feeds the phase gates now passes two RC stages (res_high_po 0.35/12 and 76 fF each, an inverter pair behind each), and the strobe keeps the undelayed clock, so both phases keep their length and move later together. Phase 2's early copy now falls 2.16 ns after the strobe at tt, 3.51 ns at ss_cold, 2.88 ns at ss_hot, 1.58 ns at ff_cold and 1.63 ns at ff_hot, and 2.35 and 2.00 ns at ss with resistors and capacitors low at −40 and 125 °C (a clock-edge deck of the schematic clock generator with estimated loads, run outside CI). The replica decides its 3.5 mV input in about 0.86 ns at tt, 1.35 ns at ss_cold and 0.68 ns at ff_hot (Decision time, above), so the residue stays driven about 1 ns past the decisions that place the window's edges. The settle bench prints this lead as strobe_lead_ns. The amplify phase's usable length, from phase 2's rise to the strobe, fell by the same 2 ns: at ss_hot it is 19.55 ns against 20.89 ns of settling, so the comparators see the largest step 1.14 mV short of its final value there (0.06 mV at tt, runs set_dly_*). That moves where a flag falls by as much, far inside the redundancy, and C1 still samples the fully settled output. The strobe also falls about 2 ns before phase 1's early copy now, so the comparators' reset kick has that time to decay before C1's sample is taken, where it used to land 0.1 ns before it.

**Hold recovery.** In a hold phase C1's bottom plate moves from its DAC level, up to 0.6 V away, onto the output. With the bottom plate joined to the output at once, the recovery took 32.8 ns at tt. The plate now rests at VCM for the first 2 ns of the hold (a delayed copy of PH1 through Xrph1d and Xcph1d gates the C1-to-output switch, and the zero-level switch closes meanwhile), which halves the charge that the OTA must return.

**Settle bench start.** The bench started with the clock high, before the MDAC had latched SAMPLE, so its first track came only at 100 ns, and an operating point left the outputs wherever the bias mismatch put them. The switched-capacitor common-mode feedback then needed several conversions to pull them back, and with one warm-up conversion the hold recovery at ff_hot read 28 ns instead of 14.4 ns. The bench now starts in phase 2, so the first track comes at 25 ns, and an initial condition puts the outputs at VCM. Two warm-up conversions then give settling times within 0.15 ns of five, and a run takes 28 to 37 CPU-s instead of 93 to 116.

**Residue settling.** The settle bench tracks a full-scale input in two warm-up conversions, then holds zero and amplifies it with S = +1. This is the largest amplify step (0.6 V at the output) and leaves the residue at −0.59 V with C1 at the +0.6 V DAC level, the largest hold recovery. Both phases are stretched to 50 ns for their final values, and the error where a normal phase ends (the strobe for the amplify phase, PH1E falling for the hold) is printed too. The top sources' 40 µA slew current (see Gain over the swing) made the steps 0.4 to 3.1 ns longer than with 50 µA. Schematic, runs `build/signoff/v1_settle_*`:

| Corner | Amplify (ns) | Hold recovery (ns) | Error at phase end, amplify / hold (mV) | time_ns |
|---|---|---|---|---|
| tt | 13.94 | 14.52 | 0.033 / −0.003 | 14.52 |
| ss_cold | 18.67 | 16.16 | 0.121 / 0.188 | 18.67 |
| ss_hot | 20.89 | 20.71 | 0.246 / 0.248 | 20.89 |
| ff_cold | 14.05 | 11.69 | 0.078 / 0.031 | 14.05 |
| ff_hot | 16.23 | 15.13 | 0.013 / 0.003 | 16.23 |

At the crossed corners time_ns is 14.6 to 20.6 ns, the largest at ff with 1.98 V, 125 °C and resistors and capacitors high (runs `build/signoff/v1_settle_*_vdd*` and `build/signoff/v1x_settle_*`).

**Bootstrapped switch overstress (partly open).** The settle bench checks the gate-source, gate-drain and drain-source voltage of all sixteen devices of both switches after the first track, with a full-scale input in the second track, and prints the largest as switch_stress_v and its distance below the supply as switch_margin_mv. Junctions to the substrate and wells are not in this figure. The first track is left out because it starts from an operating point with the sampling nodes near VDD, which no conversion reaches.

The figure cannot be positive. While the switch is off, the pass device, the top-plate switch, the gate protection and every inverter in the switch hold exactly the supply across one pair of terminals, so the best value is 0 mV, and each edge pushes some node a few millivolts past a rail through the gate overlaps of the devices that hold it. By the same measure the clock generator's own outputs overshoot by 24 to 38 mV (PH1E +38 mV at tt, a copy of the settle deck that writes its waveforms, `build/dbg/fin2_tt`, schematic).

The first cut put 2.21 V on devices at ff_cold. The second round checked cbg too, loaded cbg, trackb and tracki, weakened Xgoff and Xpass and slowed the TRACK edge, which left 8 to 18 mV over the supply. The remaining excess came from four kinds of edge, and each was treated at its cause:

| Edge | Cause | Fix |
|---|---|---|
| tracki rising | kicks pgate above VDD through the overlaps of Xpon and Xpoff while the gate is still at ground | Xpon and Xpoff at 0.42 µm |
| TRACK falling | the channel charge of the weak 1 µm long pull-down drives cbg below ground | Xcbgn at L = 0.5 µm, with 290 fF on cbg for the same slow release |
| switch gate charging | the top plate drops and pulls the bottom plate below ground | Xcbot at 20 µm |
| TRACK, trackb edges | kick trackb, tracki and cbg past the rails | 100 fF on trackb and tracki; 150 fF on TRACK in the MDAC, which slows its edge from about 1.1 to 2.4 ns at tt |

Three other fixes were tried in a scratch deck of the switch and its TRACK driver and not kept. Tying the pgate capacitor to the bottom plate removed the top-plate overshoot, but at turn-off pgate then followed the bottom plate down and held the pass device on while the gate was discharged, which put 1.64 V on Xgprot at ss_cold. Smaller input inverters, a slower tracki or a heavier pgate delay Xpoff against the gate reset in the same way (up to 66 mV over the supply at ss_cold). With 140 fF on cbg the bottom plate was released before the gate was up, which put 62 mV more than the supply on Xpass at ss_cold. The release time at ss_cold is the narrowest margin left in the switch.

switch_margin_mv before (runs `build/signoff/h2_settle_*` and `build/signoff/x4_settle_*`) and after (runs `build/signoff/v1_settle_*` and `build/signoff/v1x_settle_*`), schematic:

| Corner | Before (mV) | After (mV) | Largest pair after |
|---|---|---|---|
| tt | −11.8 | −4.5 | Xpass gate-drain |
| ss_cold | −12.4 | −5.8 | Xpass gate-drain |
| ss_hot | −11.0 | −4.4 | Xpass gate-drain |
| ff_cold | −11.4 | −5.5 | Xtbufn drain-source |
| ff_hot | −9.0 | −3.9 | Xtbufn drain-source |
| ss_cold at 1.98 V | −13.2 | −5.0 | Xpass gate-drain |
| ss_hot at 1.98 V | −10.3 | −4.3 | Xpass gate-drain |
| ff_cold at 1.62 V | −18.4 | −6.2 | Xtbufn drain-source |
| ff_hot at 1.62 V | −7.9 | −4.0 | Xpass gate-drain |
| ss_cold, R and C low | −16.2 | −7.4 | Xpass gate-drain |
| ss_hot, R and C low | −11.5 | −5.8 | Xpass gate-drain |
| ff_cold, R and C high | −12.4 | −4.5 | Xpass gate-drain |
| ff_hot, R and C high | −8.6 | −2.9 | Xtbufn drain-source |

The switch changes alone moved the final residue by at most 0.13 mV (ss_hot) and the settling times by less than 0.01 ns (runs `build/signoff/s1_settle_*` against `build/signoff/h2_settle_*`).

## Whole converter

The whole-converter benches (sweep, convert and power) run the transistor-level core with the sequencer in d_cosim. Each run first simulates the amplifier alone for 2 µs and then starts every converter transient from the settled common-mode loop. Figures below come from `signoff sim` runs whose folders under `build/` are named. Runs named in `build/lead/` simulate the extracted sub-ADC with every other block from its schematic, at Vr = 4.0 mV, the trim of a typical die (window bench, run win_tt). Earlier runs, named in `build/signoff/`, used the first sub-ADC schematic at Vr = 160 mV.

**Output common mode after power-up.** The amplifier's switched-capacitor common-mode loop takes about 2.6 µs to settle inside the converter from a plain operating point, so the first cut held every transient in reset for 3 µs, worth five conversions. The benches now take the settled control node (CMCTRL) and the settled output common mode from the amplifier-alone transient, which costs about 4 CPU-s, and give them to the converter as initial conditions with a reset of two periods. Giving CMCTRL alone was not enough. At the operating point the amplifier is open loop in transfer, so its outputs sat at 1.465 V and charged the sense capacitors far from their settled voltage, and the first conversion of −100 mV decided S = −1 in cycle 1 where the second decided 0 (probe1, tt). With the output common mode given as well, the common mode was 806.3 mV at the first strobe against 804.8 mV settled, and the first conversion after reset matched the second in every decision and flag, with residues within 0.4 mV up to cycle 8 (probe2, tt, `PIGMET_INPUTS=-0.1,-0.1`).

**Residue out of range during reset.** With SAMPLE high and XFER low in reset, every phi2 amplified with C1 at VCM, so the residue doubled until the amplifier saturated. Reset now holds XFER high too, so the loop alternates between track and transfer.

**Fixed window search.** The first cut's convert bench tried ±2 mV about each nominal threshold, so it found no window where the window had moved (ss_cold flagged nothing from −153.5 to −149.5 mV). The tester procedure in `pigmet/tester.py` now looks for each window from the raw first-cycle outputs, as a production tester would. It starts at the nominal threshold, reads the comparator's own cycle-1 decision to know on which side the input lies, steps outwards by 3, 6, 12 and 24 mV up to ±42 mV (4σ of the first cut's offset spread at ss_cold), bisects down to 0.5 mV, and stops at the first input flagged in cycle 1. That input is converted again with the other FORCE_R, and moves inwards by 0.5 mV if the second conversion leaves the window. With the reworked sub-ADC the convert bench gave the figures below. The windows lie 12 to 24 mV outside the nominal inputs (see Windows in the converter), well inside the search's span.

| Corner | Run | Window pairs at | G | step_lsb | dc_error_lsb | Conversions | CPU-s of the parts |
|---|---|---|---|---|---|---|---|
| ff_hot | build/lead/conv_ff_hot | −163.5, +175.5 mV | 1.9525 | 0.958 | 0.021 | 12.20 | 80 and 92 |
| ss_cold | build/lead/conv_ss_cold | −175.5, +175.5 mV | 1.9729 | 0.999 | 0.024 | 12.45 | 95 and 114 |

The first sub-ADC's runs (conv_tt, conv_sscold, conv_sshot, conv_ffcold, conv_ffhot under `build/signoff/`) found no window pair at ff_hot, where both comparators flipped within 0.375 mV with no flag.

**Adaptive conversions in one transient.** A search needs the first-cycle outcome of one conversion before it chooses the next input. The benches run ngspice in pipe mode, stop after each cycle's raw outputs, alter the piecewise-linear input, TEST and FORCE_R sources and resume. A probe that is not flagged is cut after cycle 1 by a reset pulse, so it costs two periods, and a flagged probe runs on to its end and becomes half of the pair. Separate transients in rounds would each pay the start-up and operating point and a two-period reset, about 18 CPU-s at ss_hot (27 CPU-s to a session's first stop, less 3.55 periods of transient at 6 CPU-s a period), against 12 CPU-s for a cut probe in a session, and a flagged probe would need another round to finish, so the stop-resume session was kept. The 24 stops of a conversion cost little: 189 CPU-s for 2.23 conversions in a session against 172 CPU-s for the same deck in one batch transient (probe1 and a copy of its deck, at different loads on this machine).

**Stray first flag at ff_cold.** The first conversion of the convert bench at ff_cold flagged comparator 2 at the nominal +151.5 mV, about 3 mV below its window, and the same input converted again was not flagged (CI run of 1782bf8 and build/lead/cv3_ff_cold). The tester's 1 mV steps back towards the window each used up one of its three retries, so the window at +154.5 mV was found with none left. Unflagged probes on the way in no longer count as retries (tests/test_tester.py, stray first flag). Why the first conversion after the settled start flags there is not explained yet.

**Windows in the converter.** The converter's first-cycle windows were 1.6 times the window bench's and lay 30 mV outward (build/lead/sweep3_tt: trip points −172.3 and +175.9 mV, 10 and 9 flagged inputs 1 LSB apart, against −140.9 and +143.8 mV and 2Vp of 7.2 and 6.5 mV on the bench, build/lead/win_tt). Scratch copies of the core split it: with the sub-ADC on ideal static residues, or on a track-and-hold of the amplifier's outputs taken at the clock edge, the trip point was the bench's, and on buffered copies that carried the residue's waveform but took no kickback it was about −155 mV. Three causes were found and mended. The slowest decisions resolved while the MDAC left phase 2 (Strobe ahead of the phases, above); with the phases 2 ns behind the strobe the trip points came to −151.3 and +155.8 mV with 7 and 8 flagged inputs (scratch copy with the delay in the clock generator). The bench drove each side through half of the amplifier's arm: its AC run forces ±0.5 A, so the output difference is already one side's arm, and halving it made the source twice as stiff against the comparators' kick. The bench's source was also fitted in phase 1 (719 Ω at 1 MHz), while the comparators now decide in phase 2 (1421 Ω). The kick matters because it is mostly common mode: in the converter the residue's common mode drops by about 12 mV for a nanosecond after the strobe (waveforms of a scratch converter run at tt), which weakens the signal pair against the reference pair and moves both trip points outward. After the fixes, in the CI run of commit 4301160, the bench at tt centres the windows at −149.3 and +152.4 mV of residue with Vp of 3.76 and 3.69 mV (Vr trimmed to 3.844 mV, sub-ADC extracted), and the sweep at Vr = 3.8 mV flags 7 and 6 inputs 1 LSB apart (about 8.2 and 7.0 mV) around flips at −152.7 and +155.6 mV of input, that is −151.0 and +153.9 mV of residue with t = 0.989. The converter's windows are 1.09 and 0.95 times the bench's, within a quarter, at the sweep's resolution of 1 LSB. Cycle 1 is decided in the transfer configuration, whose output impedance is lower than in amplify, while the bench models the amplify phase of cycles 2 to 12.

**Flip point inside the window.** The comparators' own decisions inside a window are replaced by R, and in the converter they fell almost all one way, so their flip sat at one edge of the window and flags 6.5 mV from it counted as misses. The sweep now places the flip between the unflagged decisions, which are the ones the converter uses, and counts a flag as a miss when it lies more than 6 mV from that point.

**Sweep centred on the nominal inputs.** With the reworked sub-ADC the sweep at ±6 LSB about the nominal inputs found no window at all at tt (build/lead/sweep_tt), because the trip points had moved about 20 mV outwards. Each part of the sweep now first finds its comparator's trip point from probes cut after cycle 1 (two periods each), as a tester would, and sweeps about it on the nominal grid. The window reached about 8 mV past the trip point on one side, so the sweep covers 9 LSB either side (build/lead/sweep3_tt, sweep4_tt).

**Stray first-cycle flag.** With the first sub-ADC, the DC input of −220 mV at tt was flagged by comparator 1 in cycle 1 with its residue at −217.8 mV, 68 mV from the threshold, in the conversion that followed −450 mV back to back (conv_tt, part lower). With the reworked sub-ADC the same order, −450, −220, −450 and −220 mV, gave no first-cycle flag (build/lead/stray_tt). Comparator 2 flagged cycle 12 of both −220 mV conversions at residues of +185 and +189 mV, 10 to 15 mV from its first-cycle trip point. The calibration engine is to take gaps from cycles 1 to 4 only, and no bench measures the windows of later cycles yet.

**Simulation time.** A conversion took about 90 s at first. KLU and a 1 ns output step, which no longer caps the internal step, brought it to about 35 s on an idle core, and with the first sub-ADC a conversion took about 40 to 85 CPU-s with other work on the machine (runs demo, conv_tt, conv_sshot, sweep_tt under `build/signoff/`). With the reworked sub-ADC, extracted, a conversion takes 14 to 17 CPU-s (build/lead/sweep4_tt, conv_ff_hot, conv_ss_cold, with four to eight other ngspice runs on the machine). Which change of the sub-ADC brought the difference was not studied. The benches are limited by conversions, not by time. Each bench prints the conversions it simulated (simulated time over 600 ns, resets and cut probes included), and each part of a bench stops with an error before it passes its limit.

| Bench | Corners | Parts side by side | Conversions a run | Limit a part | CPU-s of the parts at the named corner |
|---|---|---|---|---|---|
| sweep | tt | 4 | 49.90 (sweep4_tt) | 14 | 764 |
| convert | every corner | 2 | 12.20 at ff_hot (conv_ff_hot), 12.45 at ss_cold (conv_ss_cold) | 9 | 172 and 209 |
| power | tt | 1 | 2.23 | 3 | |

At their limits (9 a part for the convert bench, 14 a part for the sweep, 3 for the power bench) the three benches stay within 149 conversions a CI run, against the 180 allowed.
