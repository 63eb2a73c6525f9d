* sardriverbuffer operating point: every transistor's bias at IN = 1.0 and 1.3 V, switch closed, for the
* region table and the datasheet's sizing relations (meas/op.py and doc/datasheet_tables.py read the
* printed lines; no row judges them)
.include fixture.spice
.include ../cells/sardriverbuffer.spice

* The operating point takes the ripple at its first (low) level: VDD is the corner's less half the ripple (R4).
.param supply_start=1 supply_ramp=1n ripple_delay=1u
.param level=1.15

vinsrc insrc 0 {level}
vpdsrc pdsrc 0 0
vphisrc phisrc 0 {vdd}
vphibsrc phibsrc 0 0
xdut vdd vss in out out pd ibias sardrv_core

.control
set noaskquit
set width=400
foreach level 1.0 1.3
  alterparam level = $level
  reset
  op
  echo "level = $level"
  show all : vgs vth vds vdsat id
  show m : gm gds cgg cgs
  show c : capacitance
end
.endc
.end
