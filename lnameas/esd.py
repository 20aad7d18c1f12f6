"""Post script of the ESD bench: python -m lnameas.esd esd."""

import os
import sys

import numpy as np

from . import post, rf
from .raw import pick_vectors, read_raw

# pin pairs by the deck's parameter pair: tag, zapped pin, reference pin
PAIRS = {
    1: ("rfin", "rfin", "gnd"),
    2: ("rfin_vdd", "rfin", "vdd"),
    3: ("vdd", "vdd", "gnd"),
}
# each run zaps its pair once of each sign; one raw file each
POLARITIES = (("pos", 1), ("neg", -1))
FILE = "esd_{}.raw"
PAIR = "v(pair_tag)"
TIME = "time"
ZAP_CURRENT = "i(lhbm)"
TESTER = "v(tester)"
# Q1's collector current is taken as L3's, which feeds C1, because the
# extracted core numbers Q1's units and the deck cannot name them. L3 also
# feeds the follower bases, the shunt MIM and C1's wiring, and the tank
# resistor and MIM beside L3 feed C1 unseen. In the -2 kV zaps into RFIN
# at tt, L3's peak was within 1.2 % of the eight units' own collector
# currents.
COLLECTOR_FEED = "i(l.xlna.xcoils.l3)"
T_STOP = 1e-6                 # s, the deck's run length
PULSE_LEFT = 0.01             # largest share of the peak current at T_STOP
REFERENCE_V = 0.05            # V, reference pin against the tester's ground

# Q1's temperature rise is its peak dissipation (L3's current times VCE)
# times the thermal resistance of the kit's card, shared by eight Nx = 1
# units (sg13g2_hbt_mod.lib, npn13G2, selft = 1: rth = 3.26e3 * (4 / Nx) **
# 0.9 K/W). The card's thermal node t sits inside each unit and has no name
# that the deck knows either. The estimate leaves out the node's lag of
# about 11 ns and the base and substrate currents' share of the heat: at tt
# it gave 244 K and 8.2 K where the units' own nodes reached 219 K and 8.1 K.
Q1_UNITS = 8
Q1_UNIT_NX = 1
RTH_UNIT = 3.26e3 * (4 / Q1_UNIT_NX) ** 0.9   # K/W

# nets by their schematic path under the LNA; the IP's ground is node 0
NETS = {
    "rfin": "v(rfin)",
    "vdd": "v(vdd)",
    "range": "v(range)",
    "b1": "v(xlna.b1)",
    "vb1": "v(xlna.vb1)",
    "vtank": "v(xlna.vtank)",
    "c1": "v(xlna.c1)",
    "iref": "v(xlna.xcore.iref)",
    "xesd.rc": "v(xlna.xesd.rc)",
    "xesd.trig": "v(xlna.xesd.trig)",
}
# Inner nets of the core: the extracted netlist is flat and writes x1/n as
# x1_n, so each is found under exactly one of two names.
CORE_NETS = ("xref.gate", "xref.base", "xref.kick", "xmir.helper_drain",
             "xgain.gate", "xgain.shunt_top", "xgain.shunt_bot")

# every hv MOS of the IP: instance, gate, source, drain
HV_MOS = (
    ("xref.xp1", "xref.gate", "vdd", "xref.base"),
    ("xref.xp2", "xref.gate", "vdd", "xref.gate"),
    ("xref.xp3", "xref.gate", "vdd", "iref"),
    ("xref.xs3", "gnd", "vdd", "xref.kick"),
    ("xref.xs2", "xref.base", "gnd", "xref.kick"),
    ("xref.xs1", "xref.kick", "gnd", "xref.gate"),
    ("xmir.xmn", "iref", "gnd", "xmir.helper_drain"),
    ("xmir.xmpd", "xmir.helper_drain", "vdd", "xmir.helper_drain"),
    ("xmir.xmp", "xmir.helper_drain", "vdd", "vb1"),
    ("xgain.xinvp", "range", "vtank", "xgain.gate"),
    ("xgain.xinvn", "range", "gnd", "xgain.gate"),
    ("xgain.xsw", "xgain.gate", "xgain.shunt_bot", "xgain.shunt_top"),
    ("xesd.xtp", "xesd.rc", "vdd", "xesd.trig"),
    ("xesd.xtn", "xesd.rc", "gnd", "xesd.trig"),
    ("xesd.xmc", "xesd.trig", "gnd", "vdd"),
)

# per-zap figures that each run takes the worst of, under the zapped pin's
# name for that pin's rows
GROUP_FIGURES = ("q1_vbe_rev_v", "q1_vcb_v", "gate_v", "vdd_v",
                 "diode_gnd_rev_v", "diode_vdd_rev_v", "vb1_v")
# and Q1's, under one name for every pair: name, per-zap figure, scale
WORST_FIGURES = (("worst_q1_ic_ma", "q1_ic_a", 1e3),
                 ("worst_q1_vce_v", "q1_vce_v", 1.0),
                 ("worst_q1_power_w", "q1_power_w", 1.0),
                 ("worst_q1_rise_k", "q1_rise_k", 1.0))


def core_names(net):
    """The two names of a core net: schematic, extracted."""
    return (f"v(xlna.xcore.{net})", f"v(xlna.xcore.{net.replace('.', '_')})")


def load_nets(file_name):
    """time, the run's pair, zap current, tester's ground, L3's current and
    net -> waveform; 'gnd' is zero."""
    required = ((TIME, PAIR, ZAP_CURRENT, TESTER, COLLECTOR_FEED)
                + tuple(NETS.values()))
    path = os.path.join(post.run_dir(), file_name)
    present = read_raw(path)
    vectors = dict(zip(required, pick_vectors(present, path, *required)))
    t = vectors[TIME]
    nets = {net: vectors[name] for net, name in NETS.items()}
    nets["gnd"] = np.zeros_like(t)
    for net in CORE_NETS:
        found = [name for name in core_names(net) if name in present]
        if len(found) != 1:
            raise post.PostError(
                f"{file_name}: net {net} found as {found or 'neither'} of "
                f"{', '.join(core_names(net))}")
        nets[net] = present[found[0]]
    return (t, pair_of(file_name, vectors[PAIR]), vectors[ZAP_CURRENT],
            vectors[TESTER], vectors[COLLECTOR_FEED], nets)


def pair_of(file_name, tag):
    """The pin pair that the deck recorded, one known value throughout."""
    pair = int(round(tag[0]))
    if pair not in PAIRS or np.any(np.abs(tag - pair) > 1e-6):
        raise post.PostError(
            f"{file_name}: {PAIR} runs from {np.min(tag):.4g} to "
            f"{np.max(tag):.4g}, not one of the pairs "
            f"{', '.join(map(str, PAIRS))}")
    return pair


def whole_run_peak(t, values):
    return rf.peak(t, values, t[0], t[-1])


def check_zap(file_name, pin, reference, polarity, t, current, tester,
              nets):
    """Refuse a run that stopped early, a zap of the wrong sign or pin, or
    a reference pin that is not on the tester's ground."""
    if t[-1] < T_STOP * (1 - 1e-6):
        raise post.PostError(
            f"{file_name}: the run stops at {t[-1] * 1e9:.4g} ns, short of "
            f"{T_STOP * 1e9:.4g} ns")
    at_peak = int(np.argmax(np.abs(current)))
    if np.sign(current[at_peak]) != polarity:
        raise post.PostError(
            f"{file_name}: the zap current peaks at {current[at_peak]:.4g} A, "
            f"not of sign {polarity:+d}")
    if abs(current[-1]) > PULSE_LEFT * abs(current[at_peak]):
        raise post.PostError(
            f"{file_name}: {abs(current[-1]):.4g} A still flows at the end "
            f"of the run")
    pin_voltage = nets[pin][at_peak] - nets[reference][at_peak]
    if polarity * pin_voltage <= 0:
        raise post.PostError(
            f"{file_name}: {pin} stands at {pin_voltage:.4g} V against "
            f"{reference} at the current's peak")
    off = np.max(np.abs(nets[reference] - tester))
    if off > REFERENCE_V:
        raise post.PostError(
            f"{file_name}: {reference} is up to {off:.4g} V off the tester's "
            f"ground")
    return abs(current[at_peak])


def gate_peaks(t, nets):
    """Instance -> greatest gate-to-source or gate-to-drain voltage."""
    peaks = {}
    for device, gate, source, drain in HV_MOS:
        stress = np.maximum(np.abs(nets[gate] - nets[source]),
                            np.abs(nets[gate] - nets[drain]))
        peaks[device] = whole_run_peak(t, stress)
    return peaks


def zap_figures(file_name, pin, reference, polarity, t, current, tester, feed,
                nets):
    zap_a = check_zap(file_name, pin, reference, polarity, t, current, tester,
                      nets)
    rfin, b1, c1 = nets["rfin"], nets["b1"], nets["c1"]
    gates = gate_peaks(t, nets)
    power = whole_run_peak(t, np.abs(feed * (c1 - rfin)))
    figures = {
        "zap_a": zap_a,
        "rfin_v": whole_run_peak(t, np.abs(rfin)),
        "vdd_v": whole_run_peak(t, np.abs(nets["vdd"])),
        "diode_gnd_rev_v": whole_run_peak(t, rfin),
        "diode_vdd_rev_v": whole_run_peak(t, nets["vdd"] - rfin),
        "q1_vbe_rev_v": whole_run_peak(t, rfin - b1),
        "q1_vbe_fwd_v": whole_run_peak(t, b1 - rfin),
        "q1_vce_v": whole_run_peak(t, np.abs(c1 - rfin)),
        "q1_vcb_v": whole_run_peak(t, np.abs(c1 - b1)),
        "q1_ic_a": whole_run_peak(t, np.abs(feed)),
        "q1_power_w": power,
        "q1_rise_k": power * RTH_UNIT / Q1_UNITS,
        "vb1_v": whole_run_peak(t, np.abs(nets["vb1"])),
        "gate_v": max(gates.values()),
    }
    return figures, gates


def bench_esd():
    runs = {sign: load_nets(FILE.format(sign)) for sign, _ in POLARITIES}
    pairs = {pair for _, pair, *_ in runs.values()}
    if len(pairs) != 1:
        raise post.PostError(
            f"{' and '.join(FILE.format(sign) for sign, _ in POLARITIES)} "
            f"hold different pairs {sorted(pairs)}")
    pair = pairs.pop()
    told = os.environ.get("SIGNOFF_PAIR")
    if told is not None and told.strip() != str(pair):
        raise post.PostError(
            f"the raw files hold pair {pair}, SIGNOFF_PAIR is {told!r}")
    tag, pin, reference = PAIRS[pair]

    lines = []
    per_zap = []
    gates = {device: [] for device, *_ in HV_MOS}
    for sign, polarity in POLARITIES:
        t, _, current, tester, feed, nets = runs[sign]
        figures, zap_gates = zap_figures(FILE.format(sign), pin, reference,
                                         polarity, t, current, tester, feed,
                                         nets)
        per_zap.append(figures)
        for device, value in zap_gates.items():
            gates[device].append(value)
        lines += [(f"{tag}_{sign}_{name}", value)
                  for name, value in figures.items()]
    for name in GROUP_FIGURES:
        lines.append((f"{pin}_zaps_{name}",
                      max(figures[name] for figures in per_zap)))
    for name, figure, scale in WORST_FIGURES:
        lines.append((name, scale * max(figures[figure] for figures in per_zap)))
    for device, values in gates.items():
        lines.append((f"gate_{device.replace('.', '_')}_v", max(values)))
    return lines


BENCHES = {"esd": bench_esd}


def main(argv=None):
    return post.main(argv, BENCHES, "lnameas.esd")


if __name__ == "__main__":
    sys.exit(main())
