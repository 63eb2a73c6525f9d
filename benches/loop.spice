* sardriverbuffer loop gain: Middlebrook's two injections at INN, switch closed and open, IN at 1.0, 1.15, 1.3 V
.include fixture.spice
.include ../cells/sardriverbuffer.spice

* The AC operating point takes the ripple at its first (low) level, so VDD is the corner's less half the ripple (R4).
.param supply_start=1 supply_ramp=1n ripple_delay=1u
.param level=1.15 gate=1

vinsrc insrc 0 {level}
vpdsrc pdsrc 0 0
vphisrc phisrc 0 {gate*vdd}
vphibsrc phibsrc 0 {(1-gate)*vdd}

* loop broken between OUT (the driving side, with every load) and INN (M1's gate)
xdut vdd vss in inn out pd ibias sardrv_core
vinject inn out dc 0 ac 1
iinject 0 out dc 0 ac 0

.control
set noaskquit
set wr_singlescale
set wr_vecnames
let levels = vector(3)
let levels[0] = 1.0
let levels[1] = 1.15
let levels[2] = 1.3
let gates = vector(2)
let gates[0] = 1
let gates[1] = 0
let nlevel = 0
while nlevel < 3
  let ngate = 0
  while ngate < 2
    let lv = levels[nlevel]
    let gate_on = gates[ngate]
    alterparam level = $&lv
    alterparam gate = $&gate_on
    reset
    alter @vinject[acmag] = 1
    alter @iinject[acmag] = 0
    ac dec 40 1k 2g
    let tv = -v(out)/v(inn)
    set voltage_run = $curplot
    alter @vinject[acmag] = 0
    alter @iinject[acmag] = 1
    ac dec 40 1k 2g
    let ti = -(1 + i(vinject))/i(vinject)
    let tv = {$voltage_run}.tv
    let t = (tv*ti - 1)/(tv + ti + 2)
    let tdb = db(t)
    let tph = 180/pi*cph(t)
    meas ac fu when tdb=0 fall=1
    meas ac phu find tph when tdb=0 fall=1
    let ugb = fu/1e6
    let pm = 180 + phu
    let beyond = tph lt -180
    let crossed = vecmax(beyond)
    let gmar = -vecmax(tdb*beyond - 400*(1 - beyond))
    if gate_on > 0.5
      echo "ugb_mhz = $&ugb"
      echo "pm_deg = $&pm"
      if crossed > 0.5
        echo "gain_margin_db = $&gmar"
      end
      set switch = closed
    else
      echo "ugb_open_mhz = $&ugb"
      echo "pm_open_deg = $&pm"
      if crossed > 0.5
        echo "gain_margin_open_db = $&gmar"
      end
      set switch = open
    end

    * loop gain for the plots: loop_LEVEL_closed.txt, loop_LEVEL_open.txt
    set levelname = "$&lv"
    wrdata loop_{$levelname}_{$switch}.txt tdb tph
    let ngate = ngate + 1
  end
  let nlevel = nlevel + 1
end
.endc
.end
