#!/usr/bin/env python3
"""ns_dec3 netlist

Writes ip/ns_dec3.spice: a static 3-to-8 decoder of hv CMOS with true and complement outputs,
used by the code selectors of ns_core and the trim selector of ns_vref.
"""
import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent


def main():
    outputs = " ".join([f"y{k}" for k in range(8)] + [f"yb{k}" for k in range(8)])
    lines = ["* ns_dec3: 3-to-8 decoder", "* written by scripts/gen_dec3.py", "",
             f".subckt ns_dec3 avdd avss a2 a1 a0 {outputs}", "",
             "* input buffers, true and complement",
             "* Static pins only, so minimum hv devices; the two stages keep pin capacitance off the decode lines."]
    for bit in (2, 1, 0):
        lines += [f"xmp_a{bit}n a{bit}n a{bit} avdd avdd sg13_hv_pmos w=1u l=0.4u",
                  f"xmn_a{bit}n a{bit}n a{bit} avss avss sg13_hv_nmos w=0.6u l=0.45u",
                  f"xmp_a{bit}p a{bit}p a{bit}n avdd avdd sg13_hv_pmos w=1u l=0.4u",
                  f"xmn_a{bit}p a{bit}p a{bit}n avss avss sg13_hv_nmos w=0.6u l=0.45u"]
    lines += ["", "* one NAND3 and one inverter per output",
              "* Series NMOS at 1.2u so the stack pulls down as hard as a single pull-up."]
    for k in range(8):
        inputs = [f"a{bit}p" if (k >> bit) & 1 else f"a{bit}n" for bit in (2, 1, 0)]
        lines += [f"xmp{k}a yb{k} {inputs[0]} avdd avdd sg13_hv_pmos w=1u l=0.4u",
                  f"xmp{k}b yb{k} {inputs[1]} avdd avdd sg13_hv_pmos w=1u l=0.4u",
                  f"xmp{k}c yb{k} {inputs[2]} avdd avdd sg13_hv_pmos w=1u l=0.4u",
                  f"xmn{k}a yb{k} {inputs[0]} s{k}a avss sg13_hv_nmos w=1.2u l=0.45u",
                  f"xmn{k}b s{k}a {inputs[1]} s{k}b avss sg13_hv_nmos w=1.2u l=0.45u",
                  f"xmn{k}c s{k}b {inputs[2]} avss avss sg13_hv_nmos w=1.2u l=0.45u",
                  f"xmp{k}y y{k} yb{k} avdd avdd sg13_hv_pmos w=1u l=0.4u",
                  f"xmn{k}y y{k} yb{k} avss avss sg13_hv_nmos w=0.6u l=0.45u"]
    lines += ["", ".ends ns_dec3", ""]
    (ROOT / "ip" / "ns_dec3.spice").write_text("\n".join(lines))
    print("gen_dec3: wrote ip/ns_dec3.spice")


if __name__ == "__main__":
    main()
