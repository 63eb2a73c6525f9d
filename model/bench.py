"""The model bench (signoff command bench "model"): block simulations of the core at one corner give the
parameters of model/sardriverbuffer.va; the card is written, and the step deck runs on the transistors
and on the model. Figures are printed as `name = number`; diagnostics start with '#'.

Runs in $SIGNOFF_DIR with $SIGNOFF_HEADER (the corner's models) and $SIGNOFF_NETLIST (the core); the
.osdi comes from signoff's [spice] osdi through SPICE_USERINIT_DIR."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from meas.settle import BENCH as SETTLE, settle_time
from meas.psrr import psrr_db
from meas.wave import MeasError, lone_edges, mean, read
from model import fit

ROOT = Path(__file__).resolve().parents[1]
LEVEL = 1.15                      # V, IN at the operating point of the block simulations (the offset bench's)
CARD = "sardrv_model.spice"


BOLTZMANN_Q = 8.617333e-5       # V/K, k/q
SERVO_N = 1.3                   # the servo pair's slope factor, n_s of sardriverbuffer.va
GZ_BELOW = 0.3                  # V, GZ below its level where MPR's current alone is read (Mzr off)
K_MPR = 0.01                    # MPR's output conductance over i_r / (n_z ut), k_mpr of sardriverbuffer.va
G_W = 1e-7                      # S, the conditioning conductance on D, g_w of sardriverbuffer.va
NB_RISE = 0.9                   # the share of NB's rise at which the model's start is matched to the core's
WAKE_WINDOW = 3.5e-6            # s, wake_t.sp's window after PD's fall (the end run at 5.5 us): long enough for a core
                                # whose tail is starved, as the planted fault's, to settle within it
SERVO_AFTER = 100e-9            # s, from OUT's settling after PD's fall to the servo fit's window (V1R on its plateau)
SERVO_LATEST = 0.75             # H's share of its rise by which the servo fit's window begins at the latest: a core
                                # that settles after its servo has risen (a starved tail) still leaves H's last rise


def temperature(header):
    """The corner's temperature (deg C) from $SIGNOFF_HEADER's .temp line."""
    found = re.findall(r"^\.temp\s+(\S+)", Path(header).read_text(), re.I | re.M)
    if len(found) != 1:
        raise BenchError(f"{header}: {len(found)} .temp lines, expected 1")
    return float(found[0])


class BenchError(Exception):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set: run through `signoff sim ... model`")
    return value


def ngspice(workdir, name, text, outputs):
    """Writes deck name.sp, runs ngspice on it (its output in name.log), and checks that every file in
    outputs was written anew. Returns the log's text."""
    deck, log = workdir / f"{name}.sp", workdir / f"{name}.log"
    for out in outputs:
        (workdir / out).unlink(missing_ok=True)
    deck.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True, text=True,
                              timeout=900)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck}: ngspice ran longer than 900 s") from None
    log.write_text(done.stdout + done.stderr)
    text = log.read_text()
    bad = [line for line in text.splitlines()
           if re.search(r"\berror\b|aborted|timestep too small|singular matrix|no such vector|can't find",
                        line, re.I)]
    if done.returncode != 0 or bad:
        raise BenchError(f"{deck}: ngspice failed (exit {done.returncode}): {bad[:3]} (see {log})")
    missing = [out for out in outputs if not (workdir / out).is_file()]
    if missing:
        raise BenchError(f"{deck}: ngspice wrote no {', '.join(missing)} (see {log})")
    return text


def marks(log, deck):
    """Values that a deck echoed as '@mark NAME VALUE'."""
    found = {}
    for name, value in re.findall(r"^@mark\s+(\S+)\s+(\S+)\s*$", log, re.M):
        try:
            found[name] = float(value)
        except ValueError:
            raise BenchError(f"{deck}: mark {name} is not a number: {value}") from None
        if not math.isfinite(found[name]):
            raise BenchError(f"{deck}: mark {name} is not finite")
    return found


def need(found, names, deck):
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{deck}: no value for {', '.join(missing)}")
    return [found[name] for name in names]


def transistor_includes(header, netlist, macro=True):
    lines = [f".include {header}", f".include {netlist}"]
    if macro:
        lines.append(f".include {ROOT}/cells/sardriverbuffer.spice")
    return "\n".join(lines + [f".include {ROOT}/benches/fixture.spice"])


def model_includes(header, card):
    return "\n".join([f".include {header}", f".include {ROOT}/benches/fixture.spice", f".include {card}"])


def from_bench(path, includes, prefix, model):
    """A bench deck (benches/step.spice, psrr.spice) with its includes replaced, its output files prefixed,
    and on the model its instance replaced by the Verilog-A one."""
    text = path.read_text()
    old = [".include fixture.spice\n", ".include ../cells/sardriverbuffer.spice\n"]
    if any(line not in text for line in old):
        raise BenchError(f"{path}: the includes this bench replaces are not there")
    text = text.replace(old[0], includes + "\n").replace(old[1], "")
    if model:
        instance = "xdut vdd vss in out pd ibias sardriverbuffer\n"
        if instance not in text:
            raise BenchError(f"{path}: no macro instance '{instance.strip()}'")
        text = text.replace(instance, "Ndut vdd vss in out pd ibias sardrv_model\n")
    return re.sub(r"^(wrdata\s+)(\S+)", lambda m: m.group(1) + prefix + m.group(2), text, flags=re.M)


def core_net(netlist_text, block, net):
    """Hierarchical name of a leaf's inner net below the core instance xdut: the extracted netlist flattens
    it to BLOCK_NET, the schematic keeps the leaf instance."""
    if re.search(rf"\b{block}_{net}\b", netlist_text, re.I):
        return f"xdut.{block}_{net}"
    return f"xdut.{block}.{net}"


def cc_deck(header, netlist_text):
    """Cc as the core's netlist has it: its MIM instance between VZ and OUT and any wiring capacitance
    between them, valued by an AC run with the corner's models."""
    mims = re.findall(r"^(x\S*)\s+(?:vz\s+out|out\s+vz)\s+(sky130_fd_pr__cap_mim_m3_1\b.*)$", netlist_text, re.I | re.M)
    if len(mims) != 1:
        raise BenchError(f"$SIGNOFF_NETLIST: {len(mims)} MIM instances between VZ and OUT, expected 1")
    wires = re.findall(r"^(c\S*)\s+(?:vz\s+out|out\s+vz)\s+(\S+)\s*$", netlist_text, re.I | re.M)
    lines = [f"xcc a 0 {mims[0][1]}"] + [f"{name}w a 0 {value}" for name, value in wires]
    return f"""* Cc: the core's MIM between VZ and OUT and its wiring capacitance
.include {header}
{chr(10).join(lines)}
va a 0 dc 0 ac 1
.control
set noaskquit
set wr_singlescale
set wr_vecnames
ac lin 3 0.1meg 10meg
wrdata cc.txt i(va)
.endc
.end
"""


def mz_gate_steps(vgb_q):
    """V(GZ, V1) of Mz's DC sweeps: 0.3 V below its operating point to 0.15 V above, in 50 mV steps (the
    falling edge's V1 swing takes it far below, the rising edge's a little above)."""
    return vgb_q + 0.05 * np.arange(-6, 4)


def mz_deck(header, netlist_text, v1op, vgb_q):
    """Mz as the core's netlist has it (the NMOS with body and one terminal at V1, the other at VZ, its
    gate on GZ), alone: DC sweeps of V(VZ, V1) at several V(GZ, V1) about vgb_q, V1 at v1op; then its gate
    capacitance to V1 and to VZ at the operating point, AC, with the wiring capacitance between the nets."""
    found = []
    for line in netlist_text.splitlines():
        m = re.match(r"^(x\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__nfet_01v8\b.*)$", line, re.I)
        if m and m.group(5).lower() == "v1" and {m.group(2).lower(), m.group(4).lower()} == {"v1", "vz"} \
                and re.search(r"(^|_)gz$", m.group(3), re.I):
            found.append(m)
    if len(found) != 1:
        raise BenchError(f"$SIGNOFF_NETLIST: {len(found)} NMOS between V1 and VZ with its gate on GZ, expected 1")
    m = found[0]
    d, s_ = (x.lower() for x in (m.group(2), m.group(4)))
    gz_net = re.escape(m.group(3))
    wires = {}
    for other in ("v1", "vz"):
        wires[other] = sum(float(v.lower().replace("f", "e-15").replace("p", "e-12")) for v in re.findall(
            rf"^c\S*\s+(?:{gz_net}\s+{other}|{other}\s+{gz_net})\s+(\S+)\s*$", netlist_text, re.I | re.M))
    sweeps = "\n".join(f"alter vgb dc = {vgb:.6f}\ndc vzb -0.3 0.3 5m\nwrdata mz_dc{k}.txt i(vzb)"
                        for k, vgb in enumerate(mz_gate_steps(vgb_q)))
    deck = f"""* Mz alone at the operating point: body and one terminal at V1
.include {header}
xmz {d} gz {s_} v1 {m.group(6)}
vv1 v1 0 {v1op}
egz gz x v1 0 1
vgb x 0 {vgb_q}
evz vz y v1 0 1
vzb y 0 0
.control
set noaskquit
set wr_singlescale
set wr_vecnames
{sweeps}
alter vgb dc = {vgb_q}
alter vgb acmag = 1
ac lin 3 1meg 10meg
wrdata mz_ac.txt i(vv1) i(evz)
.endc
.end
"""
    return deck, wires


DC = """* Stage curves: the core at IN = {level} V, the loop closed for the operating point, then V1 and OUT held there
{includes}
.param supply_start=1 supply_ramp=1n ripple_delay=1u
vinsrc insrc 0 {level}
vpdsrc pdsrc 0 0
vphisrc phisrc 0 {{vdd}}
vphibsrc phibsrc 0 0
xdut vdd vss in inn outc pd ibias sardrv_core
vmeter_out outc out 0
* the loop, closed through rfb; the forcing sources join through resistors that alter opens and closes
rfb outc inn 1m
vinn ninn 0 {level}
rinn ninn inn 1e12
vfo nfo 0 {level}
rfo nfo outc 1e12
vf1 nf1 0 0
rf1 nf1 xdut.v1 1e12
vfg nfg 0 0
rfg nfg {gz} 1e12
.control
set noaskquit
set wr_singlescale
set wr_vecnames
op
let v1op = v(xdut.v1)
let out0 = v(outc)
let vddq = v(vdd)
let vib = v(ibias)
let iib = i(vmeter_ibias)
let gzq = v({gz})
echo "@mark gz $&gzq"
echo "@mark v1 $&v1op"
echo "@mark out $&out0"
echo "@mark vdd $&vddq"
echo "@mark vibias $&vib"
echo "@mark ibias $&iib"
let v1lo = v1op - 0.4
let gzlo = gzq - {gz_below}
let gzhi = gzq + 0.1
let olo = out0 - 0.02
let ohi = out0 + 0.02
set v1op = $&v1op
set out0 = $&out0
set vddq = $&vddq
set v1lo = $&v1lo
set gzlo = $&gzlo
set gzhi = $&gzhi
set olo = $&olo
set ohi = $&ohi
alter iref dc = 12u
op
let vib2 = v(ibias)
let iib2 = i(vmeter_ibias)
echo "@mark vibias2 $&vib2"
echo "@mark ibias2 $&iib2"
dc iref 0.05u 12u 0.05u
wrdata ibias_dc.txt v(ibias) i(vmeter_ibias)
alter iref dc = 10u
alter rfg = 1m
dc vfg $gzlo $gzhi 5m
wrdata gz_dc.txt i(vfg)
alter rfg = 1e12
alter rfb = 1e12
alter rinn = 1m
alter vinn dc = $out0
alter rfo = 1m
alter vfo dc = $out0
alter vf1 dc = $v1op
alter rf1 = 1m
dc vinsrc {in_lo} {in_hi} 2m
wrdata stage1.txt i(vf1) i(vfo)
alter vinsrc dc = {level}
dc vf1 $v1lo $vddq 2m
wrdata stage2.txt i(vf1) i(vfo)
alter vf1 dc = $v1op
dc vfo $olo $ohi 1m
wrdata stage2_out.txt i(vfo)
.endc
.end
"""

AC = """* Loop gain by voltage injection at INN, IN = {level} V, switch closed then open; node voltages for the fit;
* then the follower itself (INN at OUT), AC on IN, switch closed
{includes}
.param supply_start=1 supply_ramp=1n ripple_delay=1u
.param gate=1
vinsrc insrc 0 {level}
vpdsrc pdsrc 0 0
vphisrc phisrc 0 {{gate*vdd}}
vphibsrc phibsrc 0 {{(1-gate)*vdd}}
xdut vdd vss in inn outc pd ibias sardrv_core
vmeter_out outc out 0
vinject inn out dc 0 ac 1
.control
set noaskquit
set wr_singlescale
set wr_vecnames
ac dec 20 1k 1g
wrdata ac_closed.txt v(inn) v(out) v(xdut.v1) v(xdut.vz) i(vmeter_out) v(xdut.nb) v({tail}) v({gz})
alterparam gate = 0
reset
ac dec 20 1k 1g
wrdata ac_open.txt v(inn) v(out) v(xdut.v1) v(xdut.vz) i(vmeter_out) v(xdut.nb) v({tail}) v({gz})
alterparam gate = 1
reset
alter vinject acmag = 0
alter vinsrc acmag = 1
ac dec 20 1k 1g
wrdata ac_follower.txt v(in) v(out) v(xdut.v1) v(xdut.vz) i(vmeter_out) v(xdut.nb) v({tail}) v({gz})
.endc
.end
"""

WAKE = """* Power-down and wake-up of the core, IN = {level} V, switch open: PD high from the start, test currents in
* PD (10 uA into OUT: MO's resistance; 1 uA out of VZ: MS9's), PD falls at {t_fall} s; no ripple edge in the run
{includes}
.param supply_start=1 supply_ramp=1n ripple_delay=10u
vinsrc insrc 0 {level}
vpdsrc pdsrc 0 pwl(0 {{vdd}} {t_fall} {{vdd}} {t_fall_end} 0)
vphisrc phisrc 0 0
vphibsrc phibsrc 0 {{vdd}}
xdut vdd vss in out out pd ibias sardrv_core
itest 0 out pwl(0 0 0.8u 0 0.801u 10u 1.2u 10u 1.201u 0)
itestz xdut.vz 0 pwl(0 0 1.2u 0 1.201u 1u 1.45u 1u 1.451u 0)
.control
set noaskquit
set wr_singlescale
set wr_vecnames
save pd out in vdd {nb} xdut.v1 xdut.vz {v1r} {h} vmeter_vdd#branch vmeter_ibias#branch
tran 0.1n {t_stop}
let nb = v({nb})
let vz = v(xdut.vz)
let v1 = v(xdut.v1)
let v1r = v({v1r})
let h = v({h})
let ivdd = i(vmeter_vdd)
let iibias = i(vmeter_ibias)
wrdata wake_t.txt v(pd) v(out) v(in) v(vdd) nb vz v1 v1r h ivdd iibias
.endc
.end
"""


PDX = """* The PD buffer's delay: PD rises at {t_rise} s and falls at {t_fall} s with the core awake, IN = {level} V;
* PDX, the buffered PD that drives every PD switch, against the pin; no ripple edge in the run
{includes}
.param supply_start=1 supply_ramp=1n ripple_delay=10u
vinsrc insrc 0 {level}
vpdsrc pdsrc 0 pwl(0 0 {t_rise} 0 {t_rise_end} {{vdd}} {t_fall} {{vdd}} {t_fall_end} 0)
vphisrc phisrc 0 0
vphibsrc phibsrc 0 {{vdd}}
xdut vdd vss in out out pd ibias sardrv_core
.control
set noaskquit
set wr_singlescale
set wr_vecnames
save pd vdd xdut.pdx
tran 0.05n {t_stop}
let pdx = v(xdut.pdx)
wrdata pdx_t.txt v(pd) v(vdd) pdx
.endc
.end
"""


def wake_model_deck(includes):
    """The wake bench's sources (benches/wake.spice) on the model."""
    path = ROOT / "benches" / "wake.spice"
    text = path.read_text()
    keep = [line for line in text.splitlines()
            if re.match(r"\.param\s|v(insrc|pdsrc|phisrc|phibsrc)\s|tran\s", line)]
    if len([line for line in keep if line.startswith("tran")]) != 1 or len(keep) < 6:
        raise BenchError(f"{path}: its sources and tran line are not where the model bench reads them")
    tran = [line for line in keep if line.startswith("tran")][0]
    sources = "\n".join(line for line in keep if not line.startswith("tran"))
    return f"""* The wake bench's sources on the model
{includes}
{sources}
Ndut vdd vss in out pd ibias sardrv_model
.control
set noaskquit
set wr_singlescale
set wr_vecnames
save pd out
{tran}
wrdata m_wake.txt v(pd) v(out)
.endc
.end
"""


def settle(path, trigger, signal, edges):
    wave = read(path)
    t = wave.x
    times = [settle_time(t, wave[signal], t0, **SETTLE) for t0, _ in lone_edges(t, wave[trigger], edges,
                                                                                   SETTLE["window"])]
    if not times:
        raise MeasError(f"{path}: no {edges} edge on {trigger}")
    return max(times), times


def worst_psrr(paths, frequency):
    values = []
    for path in paths:
        wave = read(path)
        values.append(psrr_db(wave.x, wave["v(out)"], wave["v(vdd)"], frequency))
    return min(values)


def extract(workdir, header, netlist):
    """The model's parameters from simulations of the core at this corner."""
    netlist_text = Path(netlist).read_text()
    p, info = {}, {}
    # Cc
    ngspice(workdir, "cc", cc_deck(header, netlist_text), ["cc.txt"])
    wave = read(workdir / "cc.txt")
    p["cc"] = fit.capacitance(wave.x, wave["i(va)"])

    # operating point and the stage curves
    core = transistor_includes(header, netlist, macro=False)
    gz_net = core_net(netlist_text, "xcomp", "gz")
    log = ngspice(workdir, "dc", DC.format(includes=core, level=LEVEL, in_lo=LEVEL - 0.4, in_hi=LEVEL + 0.4,
                                           gz=gz_net, gz_below=GZ_BELOW),
                 ["stage1.txt", "stage2.txt", "stage2_out.txt", "ibias_dc.txt", "gz_dc.txt"])
    op = marks(log, "dc.sp")
    v1op, out0, vddq, vib, iib, vib2, iib2, gzq = need(op, ["v1", "out", "vdd", "vibias", "ibias", "vibias2",
                                                            "ibias2", "gz"], "dc.sp")
    p["vgz_dd"] = vddq - gzq
    p["vos"] = out0 - LEVEL
    p["vout_q"] = out0
    p["vdd_q"] = vddq
    p["vsg6"] = vddq - v1op
    if not (iib > 0 and iib2 > iib and vib2 > vib):
        raise BenchError(f"dc.sp: IBIAS pin does not behave as a diode ({iib:g} A at {vib:g} V, "
                         f"{iib2:g} A at {vib2:g} V)")
    p["ibias0"], p["vibias"] = iib, vib
    p["vt_ibias"] = (vib2 - vib) / math.log(iib2 / iib)
    p["r_nb"] = (vib2 - vib) / (iib2 - iib)   # MB's diode, through the closed PD switch MS1
    ut = BOLTZMANN_Q * (temperature(header) + 273.15)
    sweep = read(workdir / "ibias_dc.txt")
    p["ic_b"], p["n_b"], info["bias_rms"] = fit.bias_diode(sweep["v(ibias)"], sweep["i(vmeter_ibias)"], iib, ut)
    s1 = read(workdir / "stage1.txt")
    vd = s1.x - LEVEL                         # IN - INN + vos: INN is held at OUT's operating point
    p["gm1"], p["itail"] = fit.stage1(vd, -s1["i(vf1)"])
    p["n_pair"] = fit.pair_sharpness(vd, -s1["i(vf1)"], p["gm1"], p["itail"])
    s2 = read(workdir / "stage2.txt")
    v1, i_v1, i_out = s2.x, -s2["i(vf1)"], s2["i(vfo)"]
    p["i7"] = -float(i_out[np.argmax(v1)])    # M6 off (V1 at VDD): all of M7's current
    if p["i7"] <= 0:
        raise BenchError(f"dc.sp: M7's current {p['i7']:g} A is not positive")
    p["gm6"] = -fit._slope(v1, i_out, v1op, 5e-3)
    p["g1"] = fit._slope(v1, i_v1, v1op, 5e-3)
    if p["gm6"] <= 0 or p["g1"] <= 0:
        raise BenchError(f"dc.sp: gm6 {p['gm6']:g} S or g1 {p['g1']:g} S is not positive")
    p["ic6"] = fit.ekv_ic(vddq - v1, i_out + p["i7"], p["vsg6"], p["i7"], p["gm6"])
    so = read(workdir / "stage2_out.txt")
    p["g2"] = -fit._slope(so.x, so["i(vfo)"], out0, 5e-3)
    if p["g2"] <= 0:
        raise BenchError(f"dc.sp: g2 {p['g2']:g} S is not positive")

    # Mz: its large-signal shape and its gate capacitances
    deck, wires = mz_deck(header, netlist_text, v1op, gzq - v1op)
    steps = mz_gate_steps(gzq - v1op)
    ngspice(workdir, "mz", deck, [f"mz_dc{k}.txt" for k in range(len(steps))] + ["mz_ac.txt"])
    vgb, vzb, i_zv = [], [], []
    for k, step in enumerate(steps):
        w = read(workdir / f"mz_dc{k}.txt")
        vzb.append(w.x)
        vgb.append(np.full(len(w.x), step))
        i_zv.append(-w["i(vzb)"])        # the meter's current flows into VZ: the current from VZ to V1 is its opposite
    p["ic_z"], p["n_z"], info["mz_rms"] = fit.mz_shape(np.concatenate(vgb), np.concatenate(vzb),
                                                        np.concatenate(i_zv), gzq - v1op, ut)
    w = read(workdir / "mz_ac.txt")
    p["cgz1"] = fit.capacitance(w.x, w["i(vv1)"]) + wires["v1"]
    p["cgzz"] = fit.capacitance(w.x, w["i(evz)"]) + wires["vz"]
    # GZ's DC curve: MPR's current against the diode Mzr, the servo holding V1R; its slope at the level is
    # GZ's conductance in the node and loop fits
    w = read(workdir / "gz_dc.txt")
    gz_dc, info["gz_rms"] = fit.gz_curve(w.x - gzq, w["i(vfg)"], GZ_BELOW, p["n_z"], ut, K_MPR)
    p.update(gz_dc)
    p["g_gz"] = fit.gz_conductance(p["i_r"], p["ic_r"], p["n_z"], ut, K_MPR)

    # power-down and wake-up
    t_fall = 1.5e-6
    log = ngspice(workdir, "wake_t", WAKE.format(includes=core, level=LEVEL, t_fall=t_fall,
                                                 t_fall_end=t_fall + 1e-9, t_stop=5.5e-6, nb="xdut.nb",
                                                 v1r=core_net(netlist_text, "xcomp", "v1r"),
                                                 h=core_net(netlist_text, "xcomp", "h")), ["wake_t.txt"])
    w = read(workdir / "wake_t.txt")
    t = w.x
    p["r_mo"] = (mean(t, w["v(out)"], 1.1e-6, 1.2e-6) - mean(t, w["v(out)"], 0.6e-6, 0.7e-6)) / 10e-6
    p["r_vz"] = (mean(t, w["vz"], 0.6e-6, 0.7e-6) - mean(t, w["vz"], 1.35e-6, 1.45e-6)) / 1e-6
    for name, what in (("r_mo", "MO"), ("r_vz", "MS9")):
        if p[name] <= 0:
            raise BenchError(f"wake_t.sp: {what}'s resistance {p[name]:g} ohm is not positive")
    p["ipd"] = mean(t, w["ivdd"] + w["iibias"], 0.4e-6, 0.79e-6)
    p["iq"] = mean(t, w["ivdd"], 5.0e-6, 5.5e-6)
    t_edge = fit.crossing(t, w["v(pd)"], vddq / 2, 1.0e-6, "fall")
    nb = w["nb"]
    nb_final = mean(t, nb, 5.0e-6, 5.5e-6)
    nb_start = float(np.interp(t_edge, t, nb))
    # NB's rise from VSS on the reference: c_w such that the model's NB (vibias - D) reaches NB_RISE of its
    # level when the core's NB does
    info["nb_rise"] = fit.crossing(t, nb, nb_start + NB_RISE * (nb_final - nb_start), t_edge, "rise") - t_edge
    p["c_w"] = info["nb_rise"] / fit.bias_start(NB_RISE, p["ibias0"], p["vibias"], p["ic_b"], p["n_b"], ut, G_W)
    wake_t = settle_time(t, w["v(out)"], t_edge, **dict(SETTLE, window=WAKE_WINDOW))
    info["wake_t_us"] = wake_t * 1e6
    # the PD buffer's delay: PDX's 50 % crossing after the pin's, on each edge
    pdx_rise, pdx_fall = 1.0e-6, 1.3e-6
    ngspice(workdir, "pdx_t", PDX.format(includes=core, level=LEVEL, t_rise=pdx_rise, t_rise_end=pdx_rise + 1e-9,
                                         t_fall=pdx_fall, t_fall_end=pdx_fall + 1e-9, t_stop=1.5e-6), ["pdx_t.txt"])
    w_pdx = read(workdir / "pdx_t.txt")
    half = 0.5 * mean(w_pdx.x, w_pdx["v(vdd)"], 0.5e-6, 0.9e-6)
    for edge, start in (("rise", pdx_rise - 0.1e-6), ("fall", pdx_fall - 0.1e-6)):
        pin = fit.crossing(w_pdx.x, w_pdx["v(pd)"], half, start, edge)
        p[f"t_pdx_{edge}"] = fit.crossing(w_pdx.x, w_pdx["pdx"], half, pin, edge) - pin

    # the servo from the same wake-up: H starts from 0, V1R stands on its plateau until H reaches M7RB's
    # threshold; the fit begins once OUT has slewed up from VSS and settled, and V1R has reached its plateau,
    # or, on a core that settles late, once H has made SERVO_LATEST of its rise
    v_s = 2 * SERVO_N * ut
    h_final = mean(t, w["h"], 5.0e-6, 5.5e-6)
    start = min(t_edge + wake_t + SERVO_AFTER, fit.crossing(t, w["h"], SERVO_LATEST * h_final, t_edge, "rise"))
    servo, info["servo_rms"], info["servo_plateau"] = fit.servo_wake(t, w["h"], w["v1r"] - w["v1"], start, v_s)
    p.update(servo)

    # Rz and the node capacitances from the broken loop
    tail = core_net(netlist_text, "xpair", "t")
    ngspice(workdir, "ac", AC.format(includes=core, level=LEVEL, tail=tail, gz=gz_net),
            ["ac_closed.txt", "ac_open.txt", "ac_follower.txt"])
    runs, loads = [], []
    for name in ("ac_closed.txt", "ac_open.txt"):
        w = read(workdir / name)
        w.expect_axis("frequency")
        runs.append((w.x, w["v(inn)"], w["v(out)"], w["v(xdut.v1)"], w["v(xdut.vz)"], w["i(vmeter_out)"],
                     w["v(xdut.nb)"], w[f"v({tail})"]))
        loads.append(w[f"v({gz_net})"])
    follower = read(workdir / "ac_follower.txt")
    gz = fit.gz_node(follower.x, follower["v(xdut.v1)"], follower["v(xdut.vz)"], follower[f"v({gz_net})"],
                     p["cgz1"], p["cgzz"], g_gz=p["g_gz"])
    info["tau_s_ac"] = gz.pop("tau_s")
    p.update(gz)
    # the model's own small-signal servo lag, from the wake's fit, stands in the node and loop fits
    p["tau_s"] = fit.servo_lag(p, v_s)
    gain_t = follower[f"v({tail})"][0] / follower["v(in)"][0]
    p["k_t"] = float(np.real(gain_t))
    if not 0 < p["k_t"] < 1.5:
        raise BenchError(f"ac.sp: the tail node follows IN with a gain of {p['k_t']:g}")
    f, vinn, vo, v1ac, vz, _, _, _ = runs[0]
    rz_ohm = fit.rz(f, v1ac, vz, vo, p["cc"])
    p["rz_gm6"] = rz_ohm * p["gm6"]
    p.update(fit.nb_node([(run[0], run[2], run[7], run[6]) for run in runs]
                         + [(follower.x, follower["v(out)"], follower[f"v({tail})"], follower["v(xdut.nb)"])],
                         p["r_nb"]))
    p.update(fit.node_capacitances(runs + [(follower.x, follower["v(out)"] - follower["v(in)"], follower["v(out)"],
                                            follower["v(xdut.v1)"], follower["v(xdut.vz)"],
                                            follower["i(vmeter_out)"], follower["v(xdut.nb)"])], p,
                                          gz=loads + [follower[f"v({gz_net})"]]))
    loops = [(run[0], -run[2] / run[1], run[5] / run[2]) for run in runs]
    start = dict(p, c1=max(p["c1"], 0.2e-12), c2=max(p["c2"], 0.1e-12), cgd6=max(p["cgd6"], 10e-15), tau_m=1e-9)
    info["g_nb1_node"] = p["g_nb1"]
    p, info["loop_rms"] = fit.fit_loop(loops, start, ["c1", "c2", "cgd6", "tau_m"], band=(1e5, 6e7))
    for (f, vinn, vo, v1ac, vz, i_load, _, _), state in zip(runs, ("closed", "open")):
        t_core = -vo / vinn
        t_model = fit.loop_gain(f, i_load / vo, p)
        info[f"loop_{state}"] = (fit.ugb_pm(f, t_core), fit.ugb_pm(f, t_model))

    # supply rejection: the low-frequency supply gain gives kdd
    macro = transistor_includes(header, netlist)
    ngspice(workdir, "psrr_t", from_bench(ROOT / "benches" / "psrr.spice", macro, "t_", False),
            ["t_psrr_low.txt", "t_psrr_mid.txt", "t_psrr_high.txt"])
    w = read(workdir / "t_psrr_mid.txt")
    h_low = w["v(out)"][0] / w["v(vdd)"][0]
    p["kdd"] = fit.kdd(float(np.real(h_low)), p["gm1"], p["g1"])
    info["psrr_100k_t"] = worst_psrr([workdir / f"t_psrr_{x}.txt" for x in ("low", "mid", "high")], 1e5)

    info["rz_ohm"] = rz_ohm
    return p, info


ORDER = ["gm1", "itail", "n_pair", "g1", "c1", "tau_m", "vos", "cc", "rz_gm6", "cgd6", "ic_z", "n_z", "cgz1", "cgzz",
         "c_gz", "vgz_dd", "k_gz", "i_r", "ic_r", "sr_s", "h_q", "dv1r0", "m_r", "h_b", "gm6", "i7", "ic6", "vsg6", "g2",
         "c2", "vout_q", "r_nb", "c_nb", "cgd7", "gm7", "cgd5", "k_t", "g_nb1", "kdd", "vdd_q", "c_w", "ic_b", "n_b",
         "r_mo", "r_vz", "t_pdx_rise", "t_pdx_fall", "iq", "ipd", "ibias0", "vibias", "vt_ibias"]


def card_text(p, corner):
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit = "unknown"
    lines = [f"* sardrv_model at {corner}: generated by the model bench (python3 -m model.bench, through",
             f"* `signoff sim signoff/sardriverbuffer.toml model --corner {corner}`, `make model-cards`) from the",
             f"* extracted core on commit {commit}. Do not edit: run `make model-cards` again.",
             ".model sardrv_model sardriverbuffer_va ("]
    lines += [f"+ {name}={p[name]:.6g}" for name in ORDER]
    return "\n".join(lines + ["+ )", ""])


def main():
    try:
        workdir = Path(env("SIGNOFF_DIR")).resolve()
        header, netlist, corner = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), env("SIGNOFF_CORNER")
        p, info = extract(workdir, header, netlist)
        missing = [name for name in ORDER if name not in p]
        if missing:
            raise BenchError(f"no value for {', '.join(missing)}")
        card = workdir / f"draft_{CARD}"        # the decks' card; CARD itself only once every run succeeded
        (workdir / CARD).unlink(missing_ok=True)
        card.write_text(card_text(p, corner))

        # the step bench on the transistors and on the model
        step = ROOT / "benches" / "step.spice"
        ngspice(workdir, "step_t", from_bench(step, transistor_includes(header, netlist), "t_", False),
                ["t_step.txt"])
        ngspice(workdir, "step_m", from_bench(step, model_includes(header, card), "m_", True), ["m_step.txt"])
        settle_t, edges_t = settle(workdir / "t_step.txt", "v(insrc)", "v(cs)", "both")
        settle_m, edges_m = settle(workdir / "m_step.txt", "v(insrc)", "v(cs)", "both")
        # the psrr and wake benches on the model
        ngspice(workdir, "psrr_m", from_bench(ROOT / "benches" / "psrr.spice", model_includes(header, card),
                                              "m_", True), ["m_psrr_low.txt", "m_psrr_mid.txt", "m_psrr_high.txt"])
        psrr_m = worst_psrr([workdir / f"m_psrr_{x}.txt" for x in ("low", "mid", "high")], 1e5)
        ngspice(workdir, "wake_m", wake_model_deck(model_includes(header, card)), ["m_wake.txt"])
        wave = read(workdir / "m_wake.txt")
        # a model that has not settled within the wake bench's window (a starved tail) has no wake figure:
        # model_wake_us is left out, so its row reads not measured, the other figures stand, and no card
        # is written
        try:
            wake_m = max(settle_time(wave.x, wave["v(out)"], t0, **SETTLE)
                         for t0, _ in lone_edges(wave.x, wave["v(pd)"], "fall", SETTLE["window"]))
            wake_error = None
        except MeasError as error:
            wake_m, wake_error = None, error
        if wake_error is None:
            (workdir / CARD).write_text(card.read_text())
    except (BenchError, MeasError, OSError) as error:
        print(f"model.bench: {error}", file=sys.stderr)
        return 1

    if wake_error is None:
        print(f"# card: {workdir / CARD}")
    else:
        print(f"# model's wake not measured, no card written: {wake_error}")
    print("# step, rise and fall edges (ns): transistors " + ", ".join(f"{x * 1e9:.4g}" for x in edges_t)
          + "; model " + ", ".join(f"{x * 1e9:.4g}" for x in edges_m))
    for state in ("closed", "open"):
        (fu_t, pm_t), (fu_m, pm_m) = info[f"loop_{state}"]
        print(f"# loop gain, switch {state}, IN {LEVEL} V: core {fu_t / 1e6:.4g} MHz {pm_t:.4g} deg; "
              f"model {fu_m / 1e6:.4g} MHz {pm_m:.4g} deg")
    print(f"# loop fit's rms residual: {info['loop_rms']:.3g}")
    print(f"# psrr at 100 kHz, worst of three levels: core {info['psrr_100k_t']:.4g} dB; model {psrr_m:.4g} dB")
    print(f"# wake at IN {LEVEL} V from a long PD: core {info['wake_t_us']:.4g} us")
    print(f"# GZ: MPR's i_r {p['i_r'] * 1e6:.4g} uA, Mzr's ic_r {p['ic_r']:.4g} (fit rms {info['gz_rms'] * 1e9:.3g} nA): "
          f"{p['g_gz'] * 1e6:.4g} uS at its level")
    print(f"# bias: MB's ic_b {p['ic_b']:.4g}, n_b {p['n_b']:.4g} (fit rms {info['bias_rms']:.3g} in log i); "
          f"NB's rise to {NB_RISE:.0%} of its level {info['nb_rise'] * 1e9:.4g} ns, c_w {p['c_w'] * 1e12:.4g} pF")
    print(f"# servo: sr_s {p['sr_s'] * 1e-6:.4g} V/us, h_q {p['h_q']:.4g} V, dv1r0 {p['dv1r0'] * 1e3:.4g} mV, "
          f"m_r {p['m_r'] * 1e3:.4g} mV, h_b {p['h_b'] * 1e3:.4g} mV, fit rms {info['servo_rms'] * 1e3:.3g} mV; "
          f"lag: core (AC) {info['tau_s_ac'] * 1e9:.4g} ns, model {p['tau_s'] * 1e9:.4g} ns")
    if not info["servo_plateau"]:
        print("# servo: the fit's window begins past V1R's plateau (the output settled late); dv1r0 is extrapolated")
    figures = {
        "settle_err_pct": 100 * abs(settle_m - settle_t) / settle_t,
        "model_settle_ns": settle_m * 1e9,
        "settle_ns": settle_t * 1e9,
        "model_psrr_100k_db": psrr_m,
        "gm1_ms": p["gm1"] * 1e3,
        "itail_ua": p["itail"] * 1e6,
        "cc_pf": p["cc"] * 1e12,
        "rz_ohm": info["rz_ohm"],
        "gm6_ms": p["gm6"] * 1e3,
        "i7_ua": p["i7"] * 1e6,
        "c1_pf": p["c1"] * 1e12,
        "c2_pf": p["c2"] * 1e12,
        "gm7_ms": p["gm7"] * 1e3,
        "nb_rise_ns": info["nb_rise"] * 1e9,
        "pdx_rise_ns": p["t_pdx_rise"] * 1e9,
        "pdx_fall_ns": p["t_pdx_fall"] * 1e9,
    }
    if wake_m is not None:
        figures["model_wake_us"] = wake_m * 1e6
    print("\n".join(f"{name} = {value:.6g}" for name, value in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
