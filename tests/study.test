package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set study [file join $test_root study group]

# one call into study/group/run.py, with study set to its folder; gives its output, or its
# error as a Tcl error
proc study-call {code} {
    global study
    exec python3 -c "import sys; study = '$study'; sys.path.insert(0, study); import run\n$code" 2>@1
}

test study-vbc-gate {a gate line gets the vbc twin of its bias net} -body {
    study-call {print(run.add_vbc("xload y z vbpl vddl 0 csl_inv_1"))}
} -result {xload y z vbpl vbcl vddl 0 csl_inv_1}

test study-vbc-unit {a unit header and a unit line get a twin for each bias net} -body {
    study-call {
print(run.add_vbc(".subckt csl_unit in vbp vgroup vbpl vddl"))
print(run.add_vbc("xkit3 cin vbpk vgroupk vbpl vddl kit_unit"))}
} -result ".subckt csl_unit in vbp vbc vgroup vbpl vbcl vddl\nxkit3 cin vbpk vbck vgroupk vbpl vbcl vddl kit_unit"

test study-vbc-held {a held unit and the bias of a held group get the twins of their numbered nets} -body {
    study-call {
print(run.add_vbc("xheld0_1 low vbph0 vheld0 vbpl vddl held_unit"))
print(run.add_vbc("xbias1 vbn1 vbph1 vheld1 0 csl_bias"))}
} -result "xheld0_1 low vbph0 vbch0 vheld0 vbpl vbcl vddl held_unit\nxbias1 vbn1 vbph1 vbch1 vheld1 0 csl_bias"

test study-vbc-cap {the hold capacitor and other lines stay as they are} -body {
    study-call {
print(run.add_vbc("xcap1 vbp vddb 0 csl_biascap"))
print(run.add_vbc("let bias = v(vbp)"))}
} -result "xcap1 vbp vddb 0 csl_biascap\nlet bias = v(vbp)"

test study-vbc-gates {a logic gate, a unit of the mixed group and its line get the twins} -body {
    study-call {
print(run.add_vbc("xgate a b y vbp vgroup 0 csl_nand2_1"))
print(run.add_vbc(".subckt nand3_unit in enable vbp vgroup vbpl vddl"))
print(run.add_vbc("xgates13 ing vbpg vgroupg vbpgl vddl nor2_unit"))}
} -result "xgate a b y vbp vbc vgroup 0 csl_nand2_1\n.subckt nand3_unit in enable vbp vbc vgroup vbpl vbcl vddl\nxgates13 ing vbpg vbcg vgroupg vbpgl vbcgl vddl nor2_unit"

# the mixed group's own inverters are csl_unit too and must stay so
test study-mix-units {a *_gates variant mixes only the CSL-driven group} -body {
    study-call {
lines = open(study + "/../../benches/group.sp").read().split("\n")
mixed = run.mix_units(lines, open(study + "/biascap_gates.sp").read())
for prefix in ("xcsl", "xgates"):
    print(sorted(set(line.split()[-1] for line in mixed if line.startswith(prefix))))}
} -result "\['csl_unit_inv', 'csl_unit_nand2', 'csl_unit_nand3', 'csl_unit_nor2'\]\n\['csl_unit', 'nand2_unit', 'nand3_unit', 'nor2_unit'\]"

test study-variants {every variant carries the gates of the bench's mixed group} -body {
    study-call {
import glob
bench = open(study + "/../../benches/group.sp").read()
for path in sorted(glob.glob(study + "/*.sp")):
    text = run.deck(bench, open(path).read(), "ss", -40)
    if all(".subckt %s " % cell in text for cell in run.GATES) and "xgates16 " in text:
        print(path.split("/")[-1])}
} -result "biascap.sp\nbiascap_gates.sp\ncap4x.sp\ncap8x.sp\ncascode.sp\ncascode_long.sp\ncascode_split.sp\ncascode_well.sp\ndiode16.sp\ndriver.sp\ndriver_cap8x.sp\nown.sp\nresized.sp\ntoday.sp\ntoday_gates.sp"

test study-no-gate {a variant without csl_nand3_1 is refused} -body {
    study-call {run.has_vbc(open(study + "/today.sp").read().replace(".subckt csl_nand3_1", ".subckt other"))}
} -returnCodes error -match glob -result {*defines no subckt csl_nand3_1*}

test study-pins-gate {a cascode variant whose csl_nor2_1 lacks VBC is refused} -body {
    study-call {run.has_vbc(open(study + "/cascode.sp").read().replace("csl_nor2_1 A B Y VBP VBC VDD VSS", "csl_nor2_1 A B Y VBP VDD VSS"))}
} -returnCodes error -match glob -result {*csl_nor2_1 (A B Y VBP VDD VSS) are neither the library's nor the library's with VBC after VBP*}

test study-pins {the library's pins and the cascode's pins are told apart} -body {
    study-call {
print(run.has_vbc(open(study + "/today.sp").read()))
print(run.has_vbc(open(study + "/cascode.sp").read()))}
} -result "False\nTrue"

test study-pins-other {a csl_inv_1 with other pins is refused} -body {
    study-call {run.has_vbc(open(study + "/today.sp").read().replace("csl_inv_1 A Y VBP VDD VSS", "csl_inv_1 A Y VDD VSS"))}
} -returnCodes error -match glob -result {*neither the library's nor the library's with VBC after VBP*}

test study-no-cap {a variant without csl_biascap is refused} -body {
    study-call {run.has_vbc(open(study + "/today.sp").read().replace(".subckt csl_biascap", ".subckt other"))}
} -returnCodes error -match glob -result {*defines no subckt csl_biascap*}

test study-worst-magnitude {the largest magnitude wins, in both orders} -body {
    study-call {
print(run.worst("supply_dev_pct", [4.9, -5.1]))
print(run.worst("supply_dev_pct", [-5.1, 4.9]))
print(run.worst("vbp_kick_mv", [3.0, -2.0]))}
} -result "-5.1\n-5.1\n3.0"

test study-worst-least {the least spike ratio wins, in both orders} -body {
    study-call {
print(run.worst("spike_ratio_rail", [10.1, 9.9]))
print(run.worst("spike_ratio_rail", [9.9, 10.1]))}
} -result "9.9\n9.9"

test study-figures {every figure is read from the run's output} -body {
    study-call {
text = "\n".join("%s = %s" % (name, value) for name, value in zip(run.FIGURES, [4.5, -3, 6, 12, 0.4, 2, 1, -5, 20.25]))
print(sorted(run.figures(text, "here").items()))}
} -result {[('bias_current_ua', [20.25]), ('spike_ratio_rail', [12.0]), ('supply_dev_rail_gates_pct', [6.0]), ('supply_dev_rail_kit_pct', [-3.0]), ('supply_dev_rail_pct', [4.5]), ('vbp_kick_gates_mv', [-5.0]), ('vbp_kick_kit_mv', [1.0]), ('vbp_kick_mv', [2.0]), ('vdd_step_pct', [0.4])]}

test study-figure-missing {a run that printed no VDD step fails} -body {
    study-call {
text = "\n".join("%s = 1" % name for name in run.FIGURES if name != "vdd_step_pct")
run.figures(text, "here")}
} -returnCodes error -match glob -result {*here: no value printed for vdd_step_pct*}

test study-figure-garbled {a figure that is not a number fails} -body {
    study-call {
text = "\n".join("%s = 1" % name for name in run.FIGURES) + "\nsupply_dev_rail_pct = nan%"
run.figures(text, "here")}
} -returnCodes error -match glob -result {*supply_dev_rail_pct = nan% is not a number*}

test study-run-error {an ngspice error line fails the run} -body {
    study-call {
text = "\n".join("%s = 1" % name for name in run.FIGURES) + "\nError: measure window_charge failed"
run.figures(text, "here")}
} -returnCodes error -match glob -result {*ngspice reported: Error: measure window_charge failed*}

test study-variant-missing {a variant file that does not exist fails} -body {
    exec python3 [file join $study run.py] --out [file join [temporaryDirectory] study] \
        [file join $study nosuch.sp] 2>@1
} -returnCodes error -match glob -result {*nosuch.sp: file not found*}

test study-point-unknown {a point outside the corners and temperatures is refused} -body {
    exec python3 [file join $study run.py] --out [file join [temporaryDirectory] study] \
        --point tt:85 [file join $study today.sp] 2>@1
} -returnCodes error -match glob -result {*--point tt:85 is not one of tt or ss at -40, 27, 125, 150 C*}

# Today's csl_bias draws IREF and its mirror leg, 10 uA x (1 + 2.01 / 1.98) = 20.15 uA by
# hand; the mirror output sits 40 mV higher than its diode, which the 2% allows for.
test study-bias-current {the reported bias current at tt, 27 C against the hand figure} -body {
    set output [exec python3 [file join $study run.py] --out [file join [temporaryDirectory] study] \
        --jobs 1 --point tt:27 [file join $study today.sp] 2>@1]
    file delete -force [file join [temporaryDirectory] study]
    set row [lindex [lsearch -all -inline [split $output \n] "| today |*"] 0]
    within [lindex [split $row |] end-1] 20.15 0.4
} -result within

# csl_bias: 1.98 x 2.5 + 2.01 x 2.5 + 2.4 x 1 + 22.8 x 1 = 35.175 um2; csl_biascap:
# 7.2 x 4.52 + 4.02 x 4.52 = 50.7144 um2, three of them shared by 16 units with the bias:
# (35.175 + 3 x 50.7144) / 16 = 11.7074 um2; the PMOS of csl_inv_1 is 2.4 um x 1 um.
test study-areas {the gate area of the bias for one unit of I0 and of the gate's PMOS, by hand} -body {
    study-call {
bias, source = run.areas(open(study + "/biascap.sp").read())
print("%.4f %.4f" % (bias, source))}
} -result {11.7074 2.4000}

test study-area-no-size {a device without a length is refused} -body {
    study-call {run.areas(open(study + "/biascap.sp").read().replace("XMP0 VBP VBP VDD VDD sg13_lv_pmos w=2.4u l=1u", "XMP0 VBP VBP VDD VDD sg13_lv_pmos w=2.4u"))}
} -returnCodes error -match glob -result {*has no w or no l*}

# one call into study/group/run.py with a fresh run folder, holding the kit's .spiceinit, as
# its first argument
proc study-folder-call {code args} {
    global study
    set folder [file join [tcltest::temporaryDirectory] study_probe]
    file delete -force $folder
    file mkdir $folder
    file copy [file join [need-env PDK_ROOT] ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    try {
        return [exec python3 -c "import sys; study = '$study'; sys.path.insert(0, study); import run\n$code" \
            $folder {*}$args 2>@1]
    } finally {
        file delete -force $folder
    }
}

# the margin is the model's VSD less its VDSsat: the VSD of MP in the gate whose output is
# high must be VDD less that output, 1.08 V - VOH at ss
test study-margin-vsd {the probe's VSD of MP in the high gate is VDD less the gate's output} -body {
    study-folder-call {
folder = sys.argv[1]
deck = run.probe_deck(open(study + "/biascap.sp").read(), "ss", -40)
extra = "let vsd = @n.xhigh.xmp.nsg13_lv_pmos[vds]\nlet high = 1.08 - v(yhigh)\n" \
        + 'echo "vsd = $&vsd"\necho "high = $&high"\n'
open(folder + "/deck.sp", "w").write(deck.replace("op\n", "op\n" + extra, 1))
status, output = run.simulate(folder)
values = dict(line.split(" = ") for line in output.splitlines() if line.startswith(("vsd =", "high =")))
print("%.4f %.4f" % (float(values["vsd"]), float(values["high"])))
print(sorted(run.probe_figures(output, "here")[0]))}
} -match regexp -result {^(0\.\d{4}) \1\n\['xmp'\]$}

# with three 1 pF and then three 2 pF capacitors in place of csl_biascap, VBP holds 3 pF more
test study-hold-second-run {the hold capacitance grows by the 3 pF added, against a second run} -body {
    set holds {}
    foreach farads {1p 2p} {
        lappend holds [study-folder-call {
folder, farads = sys.argv[1], sys.argv[2]
cap = "XMXCP VDD VBP VDD VDD sg13_lv_pmos w=7.2u l=4.52u ng=6\nXMXCN VBP VDD VBP VSS sg13_lv_nmos w=4.02u l=4.52u ng=6"
variant = open(study + "/biascap.sp").read()
if cap not in variant:
    raise SystemExit("the capacitor of biascap.sp is not as expected")
open(folder + "/deck.sp", "w").write(run.probe_deck(variant.replace(cap, "chold VBP VDD " + farads), "ss", -40))
status, output = run.simulate(folder)
print(run.probe_figures(output, "here")[1]["vbp"])} $farads]
    }
    within [expr {[lindex $holds 1] - [lindex $holds 0]}] 3.0 0.06
} -result within

test study-probe-missing {a probe that printed no margin fails} -body {
    study-call {run.probe_figures("hold vbp = 2.1", "here")}
} -returnCodes error -match glob -result {*here: no margin or no hold capacitance printed*}

test study-probe-least {the least margin of a device over both gates wins, in both orders} -body {
    study-call {
print(run.probe_figures("margin xmp xhigh = 0.1\nmargin xmp xlow = 0.3\nhold vbp = 2", "here")[0])
print(run.probe_figures("margin xmp xhigh = 0.3\nmargin xmp xlow = 0.1\nhold vbp = 2", "here")[0])}
} -result "{'xmp': 0.1}\n{'xmp': 0.1}"

cleanupTests
