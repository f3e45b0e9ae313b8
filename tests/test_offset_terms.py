import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import offset_terms as ot  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"

# a PMOS, a degeneration resistor, a two-segment string and a capacitor
DEVICES = [
    ("xdut.xcore.xp_a", ["xdut.xcore.ya", "xdut.xcore.dr", "avdd", "avdd"], "sg13_hv_pmos",
     ["w=40u", "l=2u", "ng=20"]),
    ("xdut.xcore.xrd_a0", ["xdut.xcore.da0", "0", "0"], "rppd", ["w=1u", "l=76.6u"]),
    ("xdut.xcore.xstr_a.xrh0", ["sw", "xdut.xcore.xstr_a.h0", "0"], "rhigh",
     ["w=4.5u", "l=29.477u"]),
    ("xdut.xcore.xstr_a.xr1", ["xdut.xcore.xstr_a.h0", "xdut.xcore.xstr_a.t1", "0"], "rhigh",
     ["w=0.5u", "l=0.815u"]),
    ("xdut.xcap.xc0", ["xdut.vc", "0"], "cap_cmim", ["w=25u", "l=25u"]),
]
GROUPS = [
    ("bias", r"xdut\.xcore\.xp_a", "dvth", "each"),
    ("degeneration", r"xdut\.xcore\.xrd_a\d+", "rd", "each"),
    ("string", r"xdut\.xcore\.xstr_a\.xr(h?\d+)", "ratio", "chain"),
]

# hand numbers: sigma = A/sqrt(W*L) with W the total width
SIGMA_P = 4.5 / math.sqrt(40 * 2)           # 0.50312 mV
SIGMA_RD = 1.5 / math.sqrt(1 * 76.6)        # 0.17139 %
SIGMA_H0 = 5.0 / math.sqrt(4.5 * 29.477)    # 0.43420 %
SIGMA_R1 = 5.0 / math.sqrt(0.5 * 0.815)     # 7.8326 %


def canned():
    return (CASES / "offset_terms_ok.txt").read_text()


def plan():
    chosen = ot.select(DEVICES, GROUPS)
    return chosen, ot.plan(DEVICES, chosen, GROUPS)


def test_sigma_uses_total_width_and_the_kit_figures():
    assert ot.sigma("sg13_hv_pmos", ["w=40u", "l=2u", "ng=20"]) == pytest.approx(0.50312, rel=1e-4)
    # fingers do not change it: w is the total width
    assert ot.sigma("sg13_hv_pmos", ["w=40u", "l=2u"]) == ot.sigma("sg13_hv_pmos",
                                                                    ["w=40u", "l=2u", "ng=20"])
    assert ot.sigma("sg13_hv_nmos", ["w=10u", "l=2u"]) == pytest.approx(1.5652, rel=1e-4)
    assert ot.sigma("rppd", ["w=1u", "l=76.6u"]) == pytest.approx(0.17139, rel=1e-4)
    # a bend doubles the body
    assert ot.sigma("rhigh", ["w=0.5u", "l=17.5u", "b=1"]) == pytest.approx(5 / math.sqrt(17.5),
                                                                            rel=1e-6)
    with pytest.raises(ot.TermsError):
        ot.sigma("cap_cmim", ["w=25u", "l=25u"])


def test_spice_numbers():
    assert ot.spice_number("76.6u") == pytest.approx(76.6e-6)
    assert ot.spice_number("2meg") == pytest.approx(2e6)
    assert ot.spice_number("1e-6") == pytest.approx(1e-6)
    with pytest.raises(ot.TermsError):
        ot.spice_number("abc")


def test_parser_reads_the_known_text():
    chosen, sources = plan()
    values = ot.parse_output(canned(), ot.expected_names(DEVICES, sources))
    assert values["base_vos"] == pytest.approx(1.931148202178)
    assert values["s_1"] == 36.0 and values["c_2"] == -0.002 and values["d_3"] == 0.01
    assert values["npts"] == 7


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("s_2 = 1.200000000000e+01\n", ""),                    # missing
    lambda t: t.replace("s_2 = 1.200000000000e+01", "s_2 = 1.2000000e+0x"),  # garbled number
    lambda t: t.replace("s_2 = 1.200000000000e+01", "s_2 = 1.2 e+01"),        # garbled line
    lambda t: t.replace("s_2 = 1.200000000000e+01", "s_2 = nan"),
    lambda t: t.replace("d_1 = 2.000000000000e-01", "d_1 = 2.0e-01\nd_1 = 2.0e-01"),  # twice
    lambda t: t.replace("offset_terms_end\n", ""),                             # cut short
    lambda t: t.replace("Note: Dynamic gmin stepping completed",
                        "Warning: source stepping failed"),
    lambda t: t.replace("No. of Data Rows", "Error: Can't evaluate \"v(0)[0]\"\nNo. of Data Rows"),
])
def test_parser_fails_on_bad_output(edit):
    _, sources = plan()
    with pytest.raises(ot.TermsError):
        ot.parse_output(edit(canned()), ot.expected_names(DEVICES, sources))


def test_pattern_that_matches_nothing_fails():
    with pytest.raises(ot.TermsError, match="matches no device"):
        ot.select(DEVICES, GROUPS + [("gone", r"xdut\.xcore\.xp_z", "dvth", "each")])


def test_device_in_two_groups_or_unmovable_fails():
    with pytest.raises(ot.TermsError, match="in groups"):
        ot.select(DEVICES, GROUPS + [("again", r"xdut\.xcore\.xp_.", "dvth", "each")])
    with pytest.raises(ot.TermsError, match="can't move"):
        ot.select(DEVICES, [("cap", r"xdut\.xcap\..*", "dx", "each")])


def test_plan_moves_a_chain_once_and_netlist_signs():
    chosen, sources = plan()
    assert sources == [(0, [0]), (1, [1]), (2, [2, 3])]
    netlist = ot.deck_netlist(DEVICES, sources).splitlines()
    # MOS: the source raises the gate; resistor: it adds a drop in series with terminal 1
    assert netlist[0].startswith("bpert1 pert1 xdut.xcore.dr v = 0.001*((abs(v(psel)-1)<0.25)"
                                 "-(abs(v(psel)-2)<0.25))")
    assert netlist[1] == ("xdut.xcore.xp_a xdut.xcore.ya pert1 avdd avdd sg13_hv_pmos "
                          "w=40u l=2u ng=20")
    assert netlist[2].startswith("bpert2 xdut.xcore.da0 pert2 v = ")
    assert "(abs(v(psel)-3)<0.25)" in netlist[2] and "(abs(v(psel)-4)<0.25)" in netlist[2]
    assert netlist[3].startswith("xdut.xcore.xrd_a0 pert2 0 0 rppd")
    # the chain's second segment has no source of its own
    assert sum(line.startswith("bpert") for line in netlist) == 3


def test_contributions_and_shares_against_hand_numbers():
    chosen, sources = plan()
    values = ot.parse_output(canned(), ot.expected_names(DEVICES, sources))
    ot.check_chains(DEVICES, sources, values)
    contrib = ot.contributions(DEVICES, sources, values)
    # MOS: +36 mV per mV of gate raise is -36 mV per mV of Vth
    assert contrib[0] == pytest.approx(-36 * SIGMA_P, rel=1e-6)          # -18.11 mV
    # resistor: 1 % of value = 1 % of its 0.2 V drop = 2 mV in series, 12 mV/mV -> 24 mV per %
    assert contrib[1] == pytest.approx(24 * SIGMA_RD, rel=1e-6)          # 4.113 mV
    # chain: each segment with its own drop (its share of the chain) and its own sigma
    assert contrib[2] == pytest.approx(-1 * 2.0 * SIGMA_H0, rel=1e-6)    # -0.8684 mV
    assert contrib[3] == pytest.approx(-1 * 0.1 * SIGMA_R1, rel=1e-6)    # -0.7833 mV
    assert ot.share(contrib, chosen["string"]) == pytest.approx(1.16946, rel=1e-4)


def test_change_is_the_rss_of_signed_differences():
    ref = {0: -18.0, 1: 4.0}
    hot = {0: -20.0, 1: 5.0}
    assert ot.change(hot, ref, [0, 1]) == pytest.approx(math.sqrt(5.0))   # not sqrt(38^2+9^2)
    assert ot.rss([3.0, 4.0]) == 5.0
    results = {(r, t): dict(ref) for r in ot.RANGES for t in ot.TEMPS}
    results[(0, 85)] = hot
    rows = ot.summarise({"g": [0, 1]}, results, groups=[("g", "", "dvth", "each")])
    assert rows["g"]["r0"] == pytest.approx(math.hypot(18, 4))
    assert rows["g"]["r0_85"] == pytest.approx(math.sqrt(5.0))
    assert rows["g"]["r0_-40"] == 0 and rows["g"]["r1_r0"] == 0


def test_short_sweep_bent_difference_and_wrong_state_fail():
    chosen, sources = plan()
    good = ot.parse_output(canned(), ot.expected_names(DEVICES, sources))
    for key, value in (("npts", 5.0), ("c_2", 3.0), ("base_vos", 250.0)):
        with pytest.raises(ot.TermsError):
            ot.contributions(DEVICES, sources, dict(good, **{key: value}))


def test_chain_that_is_not_one_path_fails():
    chosen, sources = plan()
    values = ot.parse_output(canned(), ot.expected_names(DEVICES, sources))
    broken = list(DEVICES)
    elsewhere = ["xdut.xcore.xstr_a.x9", "xdut.xcore.xstr_a.t1", "0"]
    broken[3] = (broken[3][0], elsewhere) + broken[3][2:]
    with pytest.raises(ot.TermsError, match="series path"):
        ot.check_chains(broken, sources, values)


def test_flatten_names_nodes_as_ngspice_does():
    cells = [""".subckt top a b
xin a mid inner
xr mid b 0 rppd w=1u l=10u
.ends top
.subckt inner p q
xm q p 0 0 sg13_hv_nmos w=2u
+ l=1u
.ends inner
"""]
    devices = ot.flatten(ot.read_subckts(cells), "xdut n1 0 top")
    assert devices == [
        ("xdut.xin.xm", ["xdut.mid", "n1", "0", "0"], "sg13_hv_nmos", ["w=2u", "l=1u"]),
        ("xdut.xr", ["xdut.mid", "0", "0"], "rppd", ["w=1u", "l=10u"]),
    ]


def test_flatten_refuses_cell_parameters():
    with pytest.raises(ot.TermsError, match="parameters"):
        ot.read_subckts([".subckt top a b w=1u\nxr a b 0 rppd w={w} l=1u\n.ends top\n"])
    cells = [".subckt top a\nxin a inner k=2\n.ends top\n.subckt inner p\n.ends inner\n"]
    with pytest.raises(ot.TermsError, match="parameters"):
        ot.flatten(ot.read_subckts(cells), "xdut n1 top")


def test_groups_at_a_code_move_the_switches_of_its_ladder_group():
    # code 0 and the top codes of groups 2 and 7: the switches in use are xs0, xs2 and xs7
    for code, group in ((0, 0), (23, 2), (63, 7), (56, 7), (7, 0)):
        table = dict((name, pattern) for name, pattern, _, _ in ot.groups_at(code))
        assert table["ladder switches, the code's group"] == rf"xdut\.xcore\.xl_\w+\.xs{group}"
    assert ot.CODES == (0, 7, 15, 23, 31, 39, 47, 55, 63)
    switches = [(f"xdut.xcore.xl_2a.xs{j}", ["t", "q", "0", "0"], "sg13_hv_nmos",
                 ["w=20u", "l=0.45u"]) for j in range(8)]
    groups = [g for g in ot.groups_at(15) if g[0].startswith("ladder switches")]
    chosen = ot.select(switches, groups)
    assert [switches[i][0] for i in chosen["ladder switches, the code's group"]] == [
        "xdut.xcore.xl_2a.xs1"]
    with pytest.raises(ot.TermsError, match="code 64"):
        ot.groups_at(64)


def rows_at(share_r0, share_r1, temps=ot.TEMPS):
    """summarise's rows for groups g (dvth) and h (rd), each one device, at 27 C only moved."""
    results = {}
    for rng, value in ((0, share_r0), (1, share_r1)):
        for temp in temps:
            results[rng, temp] = {0: value[0], 1: value[1]}
    groups = [("g", "", "dvth", "each"), ("h", "", "rd", "each")]
    return ot.summarise({"g": [0], "h": [1]}, results, groups, temps), groups


def test_summary_takes_the_worse_range_and_flags_codes_over_budget():
    # code 0: range 1 worse (dvth 3.5 over its 3 mV, total 5.0 not over 5 mV);
    # code 63: range 0 worse, total sqrt(4^2+4^2) = 5.66 over
    low, groups = rows_at((-2.0, 1.0), (3.5, -2.4))
    high, _ = rows_at((4.0, -4.0), (1.0, 1.0))
    text = ot.summary({63: high, 0: low}, {0: groups, 63: groups})
    lines = {line.split(" | ")[0]: line for line in text.splitlines() if line.startswith("| ")}
    assert "| code 0 | code 63 |" in text
    assert lines["| dvth: dVth of the V_B-carrying pairs"].endswith(
        "| 3 | 3.500 | 4.000 | 0, 63 |")
    assert lines["| rd: degeneration resistor ratio"].endswith("| 3 | 2.400 | 4.000 | 63 |")
    assert lines["| all groups"].endswith(
        f"| 5 | {math.hypot(3.5, 2.4):.3f} | {math.hypot(4, 4):.3f} | 63 |")
    # terms with no group in the table are left out
    assert "ratio:" not in text and "dx:" not in text


def test_a_run_at_27_c_alone_has_no_residual_columns():
    rows, groups = rows_at((-2.0, 1.0), (3.5, -2.4), temps=(27,))
    assert set(rows["g"]) == {"r0", "r1", "r1_r0"}
    assert rows["g"]["r1_r0"] == pytest.approx(5.5)
    text = ot.table(rows, {"g": [0], "h": [1]}, "test", 15, groups=groups, temps=(27,))
    assert "code 15" in text and "to -40 C" not in text and "residual within" not in text
    assert "| g | dvth | 1 | 2.000 | 3.500 | 5.500 |" in text
    full, _ = rows_at((-2.0, 1.0), (3.5, -2.4))
    text = ot.table(full, {"g": [0], "h": [1]}, "test", 63, groups=groups)
    assert "| R0 27 C | R0 to -40 C | R0 to 85 C | R1 27 C |" in text
    assert "raw over, residual within" in text


def test_code_and_temperature_lists_must_parse():
    assert ot.numbers("0,7,63", "--codes") == (0, 7, 63)
    with pytest.raises(ot.TermsError, match="whole numbers"):
        ot.numbers("0,x", "--codes")
    assert ot.main(["--temps=-40,85", "--mc", "0"]) == 1
    assert ot.main(["--codes", "0,0", "--mc", "0"]) == 1
