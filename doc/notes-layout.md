# Sub-ADC layout notes

The sub-ADC layout is drawn by one Magic Tcl script, layout/pigmet_subadc.tcl, which you run with `make layout`. It places the kit's device generators (the sky130 `_draw` procedures of Magic's technology Tcl) and wires them with plain rectangles at coordinates written in the script. Device sizes are read by name from the schematic, cells/pigmet_subadc.spice, at scale and pair 1, so a size change there is drawn at the next build. Placement and wiring are not taken from the netlist. The script writes build/layout/pigmet_subadc.gds and one .mag file per cell.

## Hierarchy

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

## Comparator

The input quad is one row of ten lvt units, L = 0.4 um, each half of a schematic device, in the order dummy, SIGP, REFM, SIGM, REFP, REFP, SIGM, REFM, SIGP, dummy. Each pair's units share one centroid, and every unit has its source on the left, so the current flows the same way in all of them. The dummies have gate, source and drain on TAIL, so LVS drops them, and the last SIGP drain faces a TAIL strip like every other drain. Each gate riser runs on the source side of its unit, away from the drain riser. The input tracks are ordered SIGP, SIGM, REFP, REFM from the quad's far side, so the gate risers of the X devices and of the Y devices have the same total length. The drain tracks X and Y have one length and lie between two VSS shield tracks. The tail sits above the quad on a metal1 TAIL bar, and the latch and reset devices sit below, with the VDD rail at the bottom of the cell.

The cross-coupled gates are contacted in the gap between the latch's NMOS and PMOS, OUTB at 3.1 um and OUTA at 3.8 um, so the two metal2 cross-overs have equal length. CLK reaches the tail and the resets on one metal3 riser at the left edge.

In the front end's channel, OUTA runs between SETD and RDY, and OUTB between RDY and CLRD, so each comparator output has its own buffer's output as one neighbour. The track from the skewed inverter on OUTB runs on as far as the one from OUTA, so both inverters drive the same wire.

## Replica, strobe and ready

The replica is two instances of pm_front placed edge to edge. OUTA, OUTB, RDY, SETD, CLRD and STROBE run the whole width of pm_front on metal3, so the two instances are joined node for node where they touch, and each replica comparator carries exactly the tracks of a slice's comparator. The four front ends sit in one row, in one orientation, in the order slice 1, replica, replica, slice 2. STROBE is the top track of every front end and is joined across the gaps on the same metal3 track, so every comparator's CLK riser and strobe wire are the same.

RDYREF leaves the replica at the seam between its two front ends and runs to both arbiters on a metal4 line between two VSS lines, so it does not couple into the residue bus. Each of the replica's two ready detectors drives half of that wire. A slice's detector therefore gets the same metal2 riser at its own arbiter input and a shielded metal4 line whose length (39 um for slice 1, 54.5 um for slice 2) was set so that its extracted capacitance equals half of RDYREF's.

## Passives

The three resistor chains (threshold ladder, replica reference ladder, and the replica's two input networks) are one row of 24 res_high_po units of 2.85 um by 13 um, joined as serpentines with the taps at the bottom, next to the buses, and the ends at the top on a VREFN and a VREFP metal2 line. Each chain takes the size of its own schematic resistors. The ten MIM capacitors stand in two rows of five above the resistors. The lower row's top plates drop straight to the bus region on metal4, and the upper row's come down through the gaps between the lower capacitors. The bottom plates are joined on metal3 and tied to the comparator VSS rails of the replica and of slice 2. The capacitor positions assume the schematic's 22 um by 22 um capacitors.

## Ports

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

## Results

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

The window bench simulates the sub-ADC together with the amplifier and MDAC, whose output impedance it fits, and those two blocks are not drawn. The spec check of the analog configuration therefore judges window_vp on the schematic only and fails its window_vp item with "pigmet_ota, pigmet_mdac has no layout yet". Its six values, 2.389 to 4.046 mV, are those of the extracted column below (`signoff run signoff/pigmet_subadc.toml --only drc,lvs,pex,spec,faults -j 2`).

The table comes from one run per corner of `signoff sim build/pigmet-layout.toml window --corner C --samples 0 -j 1`, where build/pigmet-layout.toml is signoff/pigmet.toml with a layout entry for pigmet_subadc. In the extracted column the sub-ADC is the extracted layout of this commit and the amplifier and MDAC are schematics. The schematic column is the same bench with `--schematic`. Vp is given for comparator 1, then comparator 2.

| Corner | Extracted: Vr trim; Vp | Schematic: Vr trim; Vp | Runs |
|---|---|---|---|
| tt | 4.03 mV; 3.59 and 3.24 mV | 1.03 mV; 3.89 and 3.58 mV | build/win7-layout-tt, build/win7-schematic-tt |
| ss_cold | 5.06 mV; 3.65 and 4.05 mV | 1.31 mV; 3.25 and 3.12 mV | build/win7-layout-ss_cold, build/win7-schematic-ss_cold |
| ff_hot | 3.25 mV; 3.08 and 2.39 mV | 0.15 mV; 3.57 and 3.43 mV | build/win7-layout-ff_hot, build/win7-schematic-ff_hot |

Every Vp lies within 1.5 to 6 mV. The extracted layout needs about 3 to 4 mV more Vr trim than the schematic at every corner, and its comparators trip 1.2 to 1.7 mV above the schematic's (centres -140.92 and +143.83 mV at tt, against -142.51 and +142.48 mV). The remaining X and Y imbalance of 0.15 fF pulls the trip point that way. The two comparators' Vp differ by up to 0.7 mV on the layout, against 0.3 mV on the schematic.

## Failures met and their fixes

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
