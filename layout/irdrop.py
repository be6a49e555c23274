"""The drawn core's IR drop at the fast corner, from an extraction with resistance.

Runs an operating point of giasdc_ota alone (the ota bench's closed loop: each output to
the opposite input through 1 GH, vocm = vdd/2 through 1 kohm) on NETLIST, Magic's
extraction with wire resistance (signoff extract on a copy of signoff/giasdc_ota.toml
whose [[cell]] giasdc_ota has parasitics = "rc"), at ff: mos_ff, res_bcs, cap_bcs, 85 C,
1.32 V, with ibn fed as giasdc_bias feeds it (16 uA, its 8 uA reference
times 2, with 20 Mohm beside it). Then reads every piece of vdd, vss
and the outputs (NET__*) and prints, in mV:
  vss_rise_mv        the highest piece of vss above the port (the farthest sink unit)
  vss_m7_rise_mv     the same over the second-stage sinks' sources
  vdd_drop_mv        the lowest piece of vdd below the port
  vdd_m6_drop_mv     the same over the second-stage PMOS' sources
  vop_spread_mv, von_spread_mv   highest minus lowest piece of each output (M6 drains to
                     M7 drains: the output current's path)
  supply_ua          current from the vdd source (bias sources included)
One ngspice run on one thread (about a minute). A failed run, a missing piece or an
unread number prints "ERROR: ..." and exits 1.
usage: python3 layout/irdrop.py NETLIST [--ibn 16u]
"""
import os
import re
import subprocess
import sys
import tempfile

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", "models")
OSDI = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")

DECK = """* giasdc_ota, extraction with resistance, operating point at ff
.lib {m}/cornerMOSlv.lib mos_ff
.lib {m}/cornerRES.lib res_bcs
.lib {m}/cornerCAP.lib cap_bcs
.temp 85
.param vdd=1.32
.option method=gear reltol=1e-4
.include {net}
vdd vdd 0 {{vdd}}
vss vss 0 0
iibn vdd ibn {ibn}
ribn vdd ibn 20meg
vcm vcm 0 {{vdd/2}}
rvo vcm vocm 1k
lfp von vip 1g
lfn vop vin 1g
xdut vip vin vop von vocm cmfb cmfb ibn vdd vss giasdc_ota
.control
set num_threads=1
op
set width=200
print all > {out}
.endc
.end
"""

SPICEINIT = """set ng_nomodcheck
set num_threads=1
osdi {o}/psp103.osdi
osdi {o}/r3_cmc.osdi
"""


def sources(netlist, model, gates, drains):
    """The source pieces of the MOS lines of the given model whose gate's net is in gates and
    one of whose diffusion nets is in drains."""
    out = []
    with open(netlist) as f:
        for line in f:
            fields = line.split()
            if len(fields) < 6 or fields[5] != model:
                continue
            d, g, s = fields[1].lower(), fields[2].lower(), fields[3].lower()
            base = [re.sub(r"__.*$", "", n) for n in (d, g, s)]
            if base[1] not in gates:
                continue
            if base[0] in drains:
                out.append(s)
            elif base[2] in drains:
                out.append(d)
    return out


def main(argv):
    args = {"--ibn": "16u"}
    pos = []
    it = iter(argv)
    for a in it:
        if a in args:
            args[a] = next(it, "")
        else:
            pos.append(a)
    if len(pos) != 1 or not os.path.isfile(pos[0]):
        print("ERROR: give the extracted netlist with resistance (" + __doc__.splitlines()[-1] + ")")
        return 1
    netlist = os.path.abspath(pos[0])
    with tempfile.TemporaryDirectory() as tmp:
        out = os.path.join(tmp, "op.txt")
        with open(os.path.join(tmp, "op.sp"), "w") as f:
            f.write(DECK.format(m=MODELS, net=netlist, ibn=args["--ibn"], out=out))
        with open(os.path.join(tmp, ".spiceinit"), "w") as f:
            f.write(SPICEINIT.format(o=OSDI))
        r = subprocess.run(["ngspice", "-b", "op.sp"], cwd=tmp, capture_output=True, text=True)
        log = r.stdout + r.stderr
        if r.returncode != 0 or re.search(r"^\s*(Error|ERROR)|simulation\(s\) aborted", log, re.M) \
                or not os.path.exists(out):
            print("ERROR: ngspice failed:\n" + log[-2000:])
            return 1
        v = {}
        with open(out) as f:
            for line in f:
                m = re.match(r"(\S+) = (\S+)", line)
                if m:
                    try:
                        v[m.group(1).lower()] = float(m.group(2))
                    except ValueError:
                        print(f"ERROR: unread value in ngspice's output: {line.strip()}")
                        return 1

    def pieces(net):
        return {k: x for k, x in v.items() if re.fullmatch(r"xdut\.%s(__.*)?" % net, k)}

    def at(names):
        got = [v.get("xdut." + n) for n in names]
        if not got or None in got:
            raise KeyError(f"no voltage for some of {names[:4]}")
        return got

    try:
        vdd = v["vdd"]
        vss_p, vdd_p = pieces("vss"), pieces("vdd")
        if not vss_p or not vdd_p:
            raise KeyError("no pieces of vdd or vss")
        m7 = at(sources(netlist, "sg13_lv_nmos", {"nbf"}, {"vop", "von"}))
        m6 = at(sources(netlist, "sg13_lv_pmos", {"o1n", "o1p"}, {"vop", "von"}))
        figs = {
            "vss_rise_mv": 1e3 * max(vss_p.values()),
            "vss_m7_rise_mv": 1e3 * max(m7),
            "vdd_drop_mv": 1e3 * (vdd - min(vdd_p.values())),
            "vdd_m6_drop_mv": 1e3 * (vdd - min(m6)),
        }
        for o in ("vop", "von"):
            p = pieces(o)
            if not p:
                raise KeyError(f"no pieces of {o}")
            figs[f"{o}_spread_mv"] = 1e3 * (max(p.values()) - min(p.values()))
        figs["supply_ua"] = -1e6 * v["vdd#branch"]
    except KeyError as e:
        print(f"ERROR: {e}")
        return 1
    for k, x in figs.items():
        print(f"{k} = {x:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
