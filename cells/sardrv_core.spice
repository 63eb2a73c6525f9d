* sardrv_core: the amplifier core, five leaf cells as drawn in layout/sardrv_core.tcl (no wire loads)

.include ../build/netlist/sardrv_bias.spice
.include ../build/netlist/sardrv_pair.spice
.include ../build/netlist/sardrv_stage2.spice
.include ../build/netlist/sardrv_comp.spice
.include ../build/netlist/sardrv_clamp.spice

.subckt sardrv_core VDD VSS INP INN OUT PD IBIAS
xbias VDD VSS IBIAS PD NB PB PDX PDXB sardrv_bias
xpair VDD VSS INP INN V1 NB PDX PDXB WH sardrv_pair
xstage2 VDD VSS V1 OUT NB sardrv_stage2
xcomp VDD VSS V1 OUT NB PB PDX PDXB VZ WH sardrv_comp
xclamp VDD VSS OUT V1 VZ PDX PDXB WH sardrv_clamp
.ends
