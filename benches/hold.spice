* sardriverbuffer hold: Cs through the SAR's open gate with PD raised 50 ns after the opening and after a
* 1 us conversion, IN at 1.0, 1.15 and 1.3 V
.include fixture.spice

* Each case is its own run from the operating point in PD, the state of a long sleep. PD falls at 0.3 us,
* the gate closes 1 us later, tracks for 250 ns and opens at 1.55 us; PD rises lag after the opening and
* Cs is held to 4.6 us. Ripple edges at 0 and 5 us: 0.3 to 4.6 us holds none.
.param supply_start=1 supply_ramp=1n ripple_delay=0
.param level=1.15 lag=50n
.param t_wake=0.3u t_close={t_wake+1u} t_open={t_close+250n}

vinsrc insrc 0 {level}
vpdsrc pdsrc 0 pwl(0 {vdd} {t_wake} {vdd} {t_wake+1n} 0 {t_open+lag} 0 {t_open+lag+1n} {vdd})
vphisrc phisrc 0 pwl(0 0 {t_close} 0 {t_close+0.5n} {vdd} {t_open} {vdd} {t_open+0.5n} 0)
vphibsrc phibsrc 0 pwl(0 {vdd} {t_close} {vdd} {t_close+0.5n} 0 {t_open} 0 {t_open+0.5n} {vdd})
* The core stands in the deck itself (INN tied to OUT), so that its inner nets keep their names once drawn.
xdut vdd vss in out out pd ibias sardrv_core
* Cs starts at the level: the hold is measured here, not the track
.ic v(cs)={level}

.control
set noaskquit
set wr_singlescale
set wr_vecnames
foreach lagns 50 1000
  let lagv = $lagns * 1e-9
  foreach level 1.0 1.15 1.3
    alterparam level = $level
    alterparam lag = $&lagv
    reset
    save insrc pd phi cs
    tran 0.1n 4.6u 0 5n
    wrdata hold_{$level}_{$lagns}.txt v(insrc) v(pd) v(phi) v(cs)
  end
end
.endc
.end
