#!/usr/bin/env python3
"""ns_vref netlist

Writes ip/ns_vref.spice: the gate references, the follower-level copy vref, and the 64-tap trim
string with its two-level selector. The string and selector are regular enough to write by loop.
"""
import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parent.parent
P = dict(
  seg_l="5u", bottom_l="47.4u", bottom_b=4, bottom_n=10,
  cc_w="25.8u", zero_l="100u", drive_w="10u", drive_l="1u", link_c="",
)
L = []
a = L.append
a("* Nanosense gate references and trim")
a("* written by scripts/gen_vref.py")
a("")
a(".subckt ns_vref avdd avss ib trim5 trim4 trim3 trim2 trim1 trim0 vga vgb vgc vref vgr")
a("")
a("* bias reference")
a("* Unit PMOS 2u/2u at 1 uA, as in the output buffer; ib is sunk by the bias block.")
a("xbias_1 ib ib avdd avdd sg13_hv_pmos w=2u l=2u")
a("xbias_2 ib ib avdd avdd sg13_hv_pmos w=2u l=2u")
a("")
a("* NMOS sink reference, 1 uA")
a("* L=4u for mirror accuracy and a low saturation voltage under vref")
a("xsinkref_p sinkref ib avdd avdd sg13_hv_pmos w=2u l=2u")
a("xsinkref_n sinkref sinkref avss avss sg13_hv_nmos w=2u l=4u")
a("")
a("* follower target")
a("* Follower node at 8/29 of avdd, 0.910 V at 3.3 V; 29 equal rhigh units, 1 uA.")
a("* Tracking the supply keeps the headroom above the follower node in proportion.")
a("* 10 mV above 0.9 V centres the core node, which sits about 10 mV below vref, in its +-0.1 V window over 3.0 to 3.6 V.")
for i in range(1, 30):
    n1 = "avdd" if i == 29 else f"divider{i}"
    n2 = "avss" if i == 1 else f"divider{i-1}"
    if i == 8: n1 = "target"
    if i == 9: n2 = "target"
    a(f"xdivider_{i} {n1} {n2} avss rhigh w=0.5u l=17.5u b=1")
a("")
a("* error amplifier tail, 1 uA")
a("xtail tail ib avdd avdd sg13_hv_pmos w=2u l=2u")
a("")
a("* input pair")
a("* PMOS pair for the 0.9 V inputs; bulk on the tail lowers Vsg and leaves the tail unit 1.3 V at 3.0 V")
a("xinput_t first target tail tail sg13_hv_pmos w=8u l=2u ng=2")
a("xinput_r mirror replica tail tail sg13_hv_pmos w=8u l=2u ng=2")
a("")
a("* first-stage load")
a("* L=4u for gain; the HV NMOS Early voltage is low")
a("xload_d mirror mirror avss avss sg13_hv_nmos w=2u l=4u")
a("xload_m first mirror avss avss sg13_hv_nmos w=2u l=4u")
a("")
a("* second-stage drive")
a("* Sinks what the string leaves of the 4 uA source, about 2.5 uA at tt; short L for gm")
a("xdrive tap63 first avss avss sg13_hv_nmos w={drive_w} l={drive_l}".format(**P))
a("")
a("* second-stage source, 4 uA")
a("* Four units: at ss_cold the bias is 0.52 of tt's and the string takes 1.3 uA, so the drive")
a("* keeps about 0.8 uA")
for i in range(1, 5):
    a(f"xsource_{i} tap63 ib avdd avdd sg13_hv_pmos w=2u l=2u")
a("")
a("* Miller compensation")
a("* 1 pF puts the loop crossing near 0.9 MHz; 50 kOhm, above 1/gm of the drive, moves the zero to the left half plane.")
a(f"xzero first zero avss rppd w=0.5u l={P['zero_l']} b=0")
a(f"xcomp zero tap63 cap_cmim w={P['cc_w']} l={P['cc_w']}")
a("")
a("* trim string")
a("* Step = vga * Rsegment / R(vga to avss), about vga/1810 = 0.985 mV; 1.44 uA at tt.")
a("* The loop sets the string's current, so the step is a ratio times vga and not a bias current;")
a("* vga, 8/29 avdd plus the replica's Vgs, moves it -2.7 % at ss_cold (3.0 V) and +3.7 % at ff_hot.")
a("* Codes -32..+31 need at least 0.968 mV for +-30 mV, and the limit is 1.0 mV, so the step sits between.")
a("* Segments 2u wide keep the contact share near 5%: contacts do not follow the sheet corners.")
for k in range(63, 0, -1):
    a(f"xsegment_{k} tap{k} tap{k-1} avss rppd w=2u l={P['seg_l']} b=0")
a("")
a("* string foot")
a("* 1.22 MOhm of rppd in ten folded units, same layer as the segments")
nb = P['bottom_n']
for i in range(1, nb + 1):
    n1 = "tap0" if i == 1 else f"foot{i-1}"
    n2 = "avss" if i == nb else f"foot{i}"
    a(f"xfoot_{i} {n1} {n2} avss rppd w=0.5u l={P['bottom_l']} b={P['bottom_b']}")
a("")
a("* fixed references")
a("* vgc shares the middle tap; the link only joins the two pins and carries no current.")
a("xlink tap32 vgc avss rppd w=0.5u l=1u b=0")
a("")
a("* tap decoder, trim[2:0]")
a("xtapdec avdd avss trim2 trim1 trim0 " + " ".join(f"tapsel{k}" for k in range(8)) + " " + " ".join(f"tapselb{k}" for k in range(8)) + " ns_dec3")
a("")
a("* group decoder, trim[5:3]")
a("xgroupdec avdd avss trim5 trim4 trim3 " + " ".join(f"groupsel{k}" for k in range(8)) + " " + " ".join(f"groupselb{k}" for k in range(8)) + " ns_dec3")
a("")
a("* tap switches")
a("* Minimum transmission gates; no DC current flows, so only leakage matters")
a("* The PMOS carries the 1.8 V taps; the NMOS half is nearly off there.")
for g in range(8):
    for k in range(8):
        t = 8 * g + k
        a(f"xtapn_{t} tap{t} tapsel{k} group{g} avss sg13_hv_nmos w=0.6u l=0.45u")
        a(f"xtapp_{t} tap{t} tapselb{k} group{g} avdd sg13_hv_pmos w=1u l=0.4u")
a("")
a("* group switches")
for g in range(8):
    a(f"xgroupn_{g} group{g} groupsel{g} vgb avss sg13_hv_nmos w=0.6u l=0.45u")
    a(f"xgroupp_{g} group{g} groupselb{g} vgb avdd sg13_hv_pmos w=1u l=0.4u")
a("")
a("* loop replica, 1 uA")
a("* Same density as the core follower (0.5 uA/um at L=1u); the loop holds its source at the target.")
a("* Its gate is the port vgr, which the top ties to vga: a stability bench opens the loop there.")
a("xreplica avdd vgr replica avss sg13_hv_nmos w=2u l=1u")
a("xreplica_sink replica sinkref avss avss sg13_hv_nmos w=2u l=4u")
a("")
a("* vref follower, 2 uA")
a("* Two replica fingers at the same density; outside the loop so a load on vref cannot move vga")
a("* The 2u fingers sit about 10 mV lower in Vgs than the 10u fingers of the core follower, so vref reads that much above it.")
a("* Its gate sees vga through a 30 kHz low-pass: the followers' M1 gates couple the swing of the X")
a("* nodes into vga at MHz, and vref passed it on into vsense - vsref (12 % of v(vc) at 1 MHz, ss_cold, range 1).")
a("* 1 MOhm of rhigh and 5 pF; no current flows in it, so vref keeps its level.")
a("xfilt_r vga vgf avss rhigh w=0.5u l=367.6u b=0")
a("xfilt_c vgf avss cap_cmim w=57.7u l=57.7u")
a("xfollow avdd vgf vref avss sg13_hv_nmos w=4u l=1u ng=2")
a("xfollow_sink_1 vref sinkref avss avss sg13_hv_nmos w=2u l=4u")
a("xfollow_sink_2 vref sinkref avss avss sg13_hv_nmos w=2u l=4u")
a("")
a(".ends ns_vref")
s = "\n".join(L) + "\n"
s = re.sub(r"\btap32\b", "vga", s)
(ROOT / "ip" / "ns_vref.spice").write_text(s)
print("gen_vref: wrote ip/ns_vref.spice")
