# cmfb: cmloop transient on extracted netlists

## 1 Failure

On several extracted netlists of the cell the transients of the cmloop bench stopped within the first picosecond ("Timestep too small", trouble with node vbn, at times from 6e-14 s to 1.1e-6 s). The AC runs completed and the row was not measured (`signoff sim signoff/cmfb.toml cmloop --corner tt --samples 0 -j 1 --out build/signoff/cmloop_tt`, extracted layout). The schematic ran without trouble at the same numerics.

## 2 Cause

The bench ties G to Y through a 1e9 H inductor, the DC path that the AC runs need. In a transient its branch equation carries L/dt, about 1e22 at the first steps, so the matrix is badly conditioned, and the attofarad couplings of the extraction were enough to stop Newton at the first time point. Dropping every coupling below 0.1 fF from the netlist, or adding cshunt=1e-17 or rshunt=1e15, let the run through, but cshunt=1e-17 then stopped the schematic runs at all three corners.

## 3 Fix

The inductor now has a 1 mOhm resistor in series, which the deck raises to 1 GOhm before the transients. G stays open for the 1.8 us of the run (about 0.4 ms with the capacitance on G) and still has a DC operating point at Y. The configuration keeps its plain numerics (method=gear, reltol=1e-4).

The six runs (schematic and extracted layout, tt, ss and ff) all complete. The schematic X shifts move by about 2 uV at most against the bare inductor (0.1268 mV against 0.1273 mV at tt), from `signoff sim signoff/cmfb.toml cmloop --corner C --samples 0 -j 1 --schematic`.
