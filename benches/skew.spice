* sardriverbuffer skew: PD rising from 10 ns before to 50 ns after the SAR's gate opens, IN at 1.0 and 1.3 V
.include fixture.spice

* Each case is its own run from the operating point in PD, the state of a long sleep, with Cs holding
* the other level's sample. PD falls at 0.2 us, the gate closes 1 us later and tracks for 250 ns, opens
* at 1.45 us, and PD rises lag after the opening. Ripple edges at 0 and 5 us: 0.2 to 1.75 us holds none.
.param supply_start=1 supply_ramp=1n ripple_delay=0
.param level=1.0 held=1.3 lag=50n
.param t_wake=0.2u t_close={t_wake+1u} t_open={t_close+250n}

vinsrc insrc 0 {level}
vpdsrc pdsrc 0 pwl(0 {vdd} {t_wake} {vdd} {t_wake+1n} 0 {t_open+lag} 0 {t_open+lag+1n} {vdd})
vphisrc phisrc 0 pwl(0 0 {t_close} 0 {t_close+0.5n} {vdd} {t_open} {vdd} {t_open+0.5n} 0)
vphibsrc phibsrc 0 pwl(0 {vdd} {t_close} {vdd} {t_close+0.5n} 0 {t_open} 0 {t_open+0.5n} {vdd})
* The core stands in the deck itself (INN tied to OUT), so that its inner nets keep their names once drawn.
xdut vdd vss in out out pd ibias sardrv_core
.ic v(cs)={held}

.control
set noaskquit
set wr_singlescale
set wr_vecnames
foreach level 1.0 1.3
  let other = 2.3 - $level
  foreach lagns -10 -5 -2 -1 0 1 5 50
    let lagv = $lagns * 1e-9
    alterparam level = $level
    alterparam held = $&other
    alterparam lag = $&lagv
    reset
    save insrc pd phi cs out xdut.pdx
    tran 0.1n 1.75u 0 2n
    * PDX and OUT for the datasheet's timing picture
    let pdx = v(xdut.pdx)
    wrdata skew_{$level}_{$lagns}.txt v(insrc) v(pd) v(phi) v(cs) v(out) pdx
  end
end
.endc
.end
