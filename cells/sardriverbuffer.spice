* sardriverbuffer: the macro, the drawn core with its inverting input tied to OUT (unity gain).
* The core, sardrv_core, comes from the sign-off run: extracted from build/layout/sardrv_core.mag,
* or cells/sardrv_core.spice where a run is on the schematic. Loop-gain benches use the core itself.
.subckt sardriverbuffer VDD VSS IN OUT PD IBIAS
xcore VDD VSS IN OUT OUT PD IBIAS sardrv_core
.ends
