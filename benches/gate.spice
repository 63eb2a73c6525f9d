* sardriverbuffer gate: the SAR's gate closing 200 ns before, at, and 50, 150 and 300 ns after PD's fall,
* with Cs holding a sample 0.3 V away from IN, both signs
.include fixture.spice

* Each case is its own run from the operating point in PD, the state of a long sleep (pdfloat: every
* node within 10 mV of it after 2 us), with Cs holding the other level. PD falls at 0.5 us and the gate
* closes lead after it and stays closed. Ripple edges at 0 and 5 us: 0.2 to 2.1 us holds none.
.param supply_start=1 supply_ramp=1n ripple_delay=0
.param level=1.3 held=1.0 lead=0
.param t_wake=0.5u t_close={t_wake+lead}

vinsrc insrc 0 {level}
vpdsrc pdsrc 0 pwl(0 {vdd} {t_wake} {vdd} {t_wake+1n} 0)
vphisrc phisrc 0 pwl(0 0 {t_close} 0 {t_close+0.5n} {vdd})
vphibsrc phibsrc 0 pwl(0 {vdd} {t_close} {vdd} {t_close+0.5n} 0)
* The core stands in the deck itself (INN tied to OUT), so that its inner nets keep their names once drawn.
xdut vdd vss in out out pd ibias sardrv_core
.ic v(cs)={held}

.control
set noaskquit
set wr_singlescale
set wr_vecnames
foreach level 1.0 1.3
  let other = 2.3 - $level
  foreach leadns -200 0 50 150 300
    let leadv = $leadns * 1e-9
    alterparam level = $level
    alterparam held = $&other
    alterparam lead = $&leadv
    reset
    save pd phi cs out vdd vss xdut.v1 xdut.vz xdut.xpair.t xdut.xpair.n1 xdut.xcomp.v1r xdut.xcomp.gz xdut.pdx
    tran 0.1n 2.1u 0 2n
    * inner nets under short names, the same whether the core is the schematic or the extracted one
    let v1 = v(xdut.v1)
    let vz = v(xdut.vz)
    let tail = v(xdut.xpair.t)
    let n1 = v(xdut.xpair.n1)
    let v1r = v(xdut.xcomp.v1r)
    let gz = v(xdut.xcomp.gz)
    let pdx = v(xdut.pdx)
    wrdata gate_{$level}_{$leadns}.txt v(pd) v(phi) v(cs) v(vdd) v(vss) v(out) v1 vz tail n1 v1r gz pdx
  end
end
.endc
.end
