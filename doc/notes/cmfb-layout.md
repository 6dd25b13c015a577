# cmfb: drawn layout

## 1 Layout

The cell is drawn by layout/cmfb.tcl in Magic from the kit's device generators. It measures 96.3 um by 119.6 um (11517 um2). The transistors sit in two rows, PMOS over NMOS, with one routing channel between the rows and one outside each row. Every diffusion column drops on metal2 into the middle channel, PMOS gates rise into the upper channel and NMOS gates fall into the lower one. Tracks run on metal3, and nets that need more than one channel cross the rows on metal4. An n-tap row above the PMOS and a p-tap row below the lower channel tie the well and the substrate to VDD and VSS.

The capacitor rows sit above the upper channel. Bottom plates (metal5) reach metal4 buses through short tabs, and top plates (TopMetal1) are strapped or tabbed to buses of their own. Every capacitor net has a metal3 riser at the right edge, and the risers of nets with transistors continue down on metal4 into the channels.

The regions of the cell are listed below from left to right (transistors) and from bottom to top (capacitors).

| region | contents |
|---|---|
| phase logic | NOR1 to NOR4 and the four inverters, each PMOS above its NMOS |
| amplifier | replica bias MB1 to MB6, then MA1 over MA4 and MA2 over MA3 |
| auto-zero | MPAZ over MNAZ, then the dummies MPAD over MNAD |
| switches | P-side refresh switches, then the N side in mirrored order |
| row 1 | CS, eight 75 fF units on a pitch of 8.9 um |
| row 2 | C_IC pair, then CC, four units in two rows |
| row 3 | CR, eight units |

Each size in the script is a single entry of the `size` array near its top, so that a change of the amplifier is a one-line edit.

## 2 Matching

The sides share every array, as listed below. No dummy capacitor units are drawn, so the schematic sheet is unchanged.

| array | order | notes |
|---|---|---|
| CS (G to XP, XN) | P N N P N P P N | common centroid, one edge unit per side |
| CR (refresh) | P N N P N P P N | common centroid, one edge unit per side |
| CC (to CMC) | P N over N P | cross-coupled quad, every unit at a corner |
| C_IC | P N | side by side, bottom plates joined as Y |

The replica devices MB3 to MB6 sit next to MA1 to MA4 in the same rows. The auto-zero switch and its half-size dummies sit side by side, and the four refresh switch groups of each side are placed in mirrored order.

## 3 Results

The table below compares the schematic with the extracted layout. The schematic figures come from `signoff sim signoff/cmfb.toml cmloop --corner C --samples 0 -j 1 --schematic` and the layout figures from the sign-off run `signoff run signoff/cmfb.toml`, which simulates the extracted netlist (capacitance only). The locked row is the phase margin, at least 45 degrees.

| corner | netlist | phase margin (deg) | loop gain (dB) | crossover (MHz) | X shift, +60 fC (mV) | X shift, -60 fC (mV) |
|---|---|---|---|---|---|---|
| tt | schematic | 86.9 | 38.6 | 2.42 | 0.12 | -0.18 |
| tt | layout | 87.8 | 31.3 | 2.31 | 0.30 | -0.32 |
| ss | schematic | 87.2 | 39.3 | 2.59 | 0.12 | -0.13 |
| ss | layout | 88.1 | 32.4 | 2.48 | 0.28 | -0.24 |
| ff | schematic | 87.5 | 32.5 | 2.41 | 0.15 | -0.87 |
| ff | layout | 88.6 | 28.1 | 2.29 | 0.37 | -0.99 |
| ff, 1.08 V | schematic | 87.6 | 32.0 | 2.23 | 0.18 | -0.67 |
| ff, 1.08 V | layout | 88.7 | 27.8 | 2.12 | 0.39 | -0.81 |

These figures are for the cell with 75 fF sensing units, C_IC at 0.50 pF and the wider auto-zero switch (doc/notes/cmfb-input-loop-charge.md). The layout rows at tt, ss and ff come from the sign-off run, which passes the lock, DRC (the kit's KLayout deck), LVS and the row at all three corners. The rows at 1.08 V come from `signoff sim signoff/cmfb.toml cmloop --corner ff --at vdd=1.08 --samples 0 -j 1`, with `--schematic` for the schematic row.

The loop gain of the layout is 4 to 7 dB below the schematic. The cause is 0.83 fF between G and Y, most of it inside the auto-zero switch and its dummies (doc/notes/cmfb-layout-coupling.md).

## 4 Open

- No dummy capacitor units surround the arrays. A ring of them would also equalise the outer units of CS and CR, at the cost of dummy devices on the sheet.
