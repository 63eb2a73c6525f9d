* sardriverbuffer compensation: Rz over 1/gm6 and the V1 window margins, IN at 1.0, 1.15, 1.3 V
.include fixture.spice
.include ../cells/sardriverbuffer.spice
* the second stage's schematic as a subcircuit of its own, for the gm6 copy below (xschem writes the
* leaf's devices with its .subckt line commented; the core itself may be the extracted one)
.subckt stage2_copy VDD VSS V1 OUT NB
.include ../build/netlist/sardrv_stage2.spice
.ends

* The operating point takes the ripple at its first (low) level: VDD is the corner's less half the ripple (R4).
.param supply_start=1 supply_ramp=1n ripple_delay=1u
.param level=1.15 itest=0 dv1=0

vinsrc insrc 0 {level}
vpdsrc pdsrc 0 0
vphisrc phisrc 0 {vdd}
vphibsrc phibsrc 0 0
* The core stands in the deck itself (INN tied to OUT, unity gain as in the macro), so that its inner
* nets keep their names once the core is drawn and extracted.
xdut vdd vss in out out pd ibias sardrv_core

* Rz: a small DC current through Mz from VZ, VZ - V1 read at plus and minus itest
itest 0 xdut.vz {itest}

* gm6: a copy of stage 2 at the macro's own V1, OUT and NB, its output current read at V1 +- dv1
ev1copy v1copy 0 xdut.v1 0 1
vdv1 v1step v1copy {dv1}
enbcopy nbcopy 0 xdut.nb 0 1
eoutcopy outcopy 0 out 0 1
vioutcopy outcopy outcopyin 0
xstage2copy vdd vss v1step outcopyin nbcopy stage2_copy

.control
set noaskquit
foreach level 1.0 1.15 1.3
  alterparam level = $level
  alterparam itest = 1u
  alterparam dv1 = 1m
  reset
  op
  let drop_plus = v(xdut.vz) - v(xdut.v1)
  let iout_plus = i(vioutcopy)
  let tail = v(xdut.xpair.t)
  let m2_margin = v(xdut.v1) - v(xdut.xpair.t) - 0.1
  let m1_margin = v(xdut.xpair.n1) - v(xdut.xpair.t) - 0.1
  let m6_vsd = v(vdd) - v(out)
  let gz_headroom = v(vdd) - v(xdut.xcomp.gz)
  let v1_minus_v1r = v(xdut.v1) - v(xdut.xcomp.v1r)
  let mst_vsd = v(vdd) - v(xdut.xcomp.st)
  echo "tail_v = $&tail"
  echo "m2_margin_v = $&m2_margin"
  echo "m1_margin_v = $&m1_margin"
  echo "m6_vsd_v = $&m6_vsd"
  echo "gz_headroom_v = $&gz_headroom"
  echo "v1_minus_v1r_v = $&v1_minus_v1r"
  echo "mst_vsd_v = $&mst_vsd"
  if $level eq 1.15
    let servo_offset = v1_minus_v1r*1e3
    echo "servo_offset_mv = $&servo_offset"
  end
  set drop_plus = $&drop_plus
  set iout_plus = $&iout_plus
  alterparam itest = -1u
  alterparam dv1 = -1m
  reset
  op
  let rz = (($drop_plus) - (v(xdut.vz) - v(xdut.v1)))/2u
  let gm6 = (($iout_plus) - i(vioutcopy))/2m
  let rz_gm6 = rz*gm6
  let rz_ohm = rz
  let gm6_ms = gm6*1e3
  echo "rz_ohm = $&rz_ohm"
  echo "gm6_ms = $&gm6_ms"
  echo "rz_gm6 = $&rz_gm6"
end
.endc
.end
