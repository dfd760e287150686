# usage: python3 study/group/run.py --out DIR [--jobs N] [--point CORNER:TEMP ...] VARIANT.sp ...

import argparse
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
BENCH = os.path.join(ROOT, "benches", "group.sp")
CORNERS = {"tt": 1.2, "ss": 1.08}
TEMPERATURES = [-40, 27, 125, 150]
FIGURES = ["supply_dev_pct", "supply_dev_kit_pct", "vbp_kick_mv", "vbp_kick_kit_mv",
           "spike_ratio", "bias_current_ua"]
# the least is the worst for the spike ratio, the largest magnitude for the rest
LEAST = {"spike_ratio"}
CELLS = ["csl_bias", "csl_inv_1", "csl_biascap", "csl_nand2_1", "csl_nand3_1", "csl_nor2_1"]
# the library's pins of every cell that a cascode variant gives VBC after VBP
LIBRARY_PINS = {
    "csl_bias": ["VBN", "VBP", "VDD", "VSS"],
    "csl_inv_1": ["A", "Y", "VBP", "VDD", "VSS"],
    "csl_nand2_1": ["A", "B", "Y", "VBP", "VDD", "VSS"],
    "csl_nand3_1": ["A", "B", "C", "Y", "VBP", "VDD", "VSS"],
    "csl_nor2_1": ["A", "B", "Y", "VBP", "VDD", "VSS"],
}
GATES = ["csl_inv_1", "csl_nand2_1", "csl_nand3_1", "csl_nor2_1"]
UNITS = ["csl_unit", "kit_unit", "nand2_unit", "nand3_unit", "nor2_unit"]


class StudyError(Exception):
    pass


def subckt_pins(text, name):
    match = re.search(r"^\.subckt\s+%s\s+(.*)$" % name, text, re.M | re.I)
    if not match:
        raise StudyError("the variant defines no subckt %s" % name)
    return match.group(1).split()


def with_vbc(pins):
    at = pins.index("VBP") + 1
    return pins[:at] + ["VBC"] + pins[at:]


def has_vbc(variant):
    pins = {cell: [pin.upper() for pin in subckt_pins(variant, cell)] for cell in CELLS}
    if all(pins[cell] == wanted for cell, wanted in LIBRARY_PINS.items()):
        return False
    if all(pins[cell] == with_vbc(wanted) for cell, wanted in LIBRARY_PINS.items()):
        return True
    raise StudyError("the pins of %s are neither the library's nor the library's with VBC after VBP"
                     % ", ".join("%s (%s)" % (cell, " ".join(pins[cell])) for cell in LIBRARY_PINS))


# A cascode variant's csl_bias and gates carry VBC after VBP, so every bias, gate and unit
# line of the bench gets the vbc twin of each of its vbp nets.
def add_vbc(line):
    words = line.split()
    if not words:
        return line
    is_header = words[0].lower() == ".subckt" and len(words) > 1 and words[1] in UNITS
    is_instance = words[0][0].lower() == "x" and words[-1] in ["csl_bias"] + GATES + UNITS
    if not (is_header or is_instance):
        return line
    out = []
    for word in words:
        out.append(word)
        if re.fullmatch(r"vbp[a-z]*", word):
            out.append("vbc" + word[3:])
    return " ".join(out)


# A variant that defines units csl_unit_KIND puts them in turn in place of the csl_unit of
# the bench's CSL-driven group (xcsl1 to xcsl16), so that this group becomes a mixed one.
def mix_units(lines, variant):
    kinds = sorted(set(re.findall(r"^\.subckt\s+(csl_unit_\w+)", variant, re.M | re.I)))
    if not kinds:
        return lines
    out = []
    count = 0
    for line in lines:
        words = line.split()
        if words and re.fullmatch(r"xcsl\d+", words[0].lower()) and words[-1] == "csl_unit":
            words[-1] = kinds[count % len(kinds)]
            count += 1
            line = " ".join(words)
        out.append(line)
    if count != 16:
        raise StudyError("the bench has %d csl_unit lines, not 16" % count)
    return out


def deck(bench, variant, corner, temperature):
    vbc = has_vbc(variant)
    lines = bench.replace("{vdd}", str(CORNERS[corner])).split("\n")
    if vbc:
        lines = [add_vbc(line) for line in lines]
    lines = mix_units(lines, variant)
    if not any(line.strip() == ".endc" for line in lines):
        raise StudyError("the bench has no .endc line")

    # the supply current of one more csl_bias, alone on its own supply
    cost = ["* bias whose supply current is reported",
            "vcost vcost 0 %s" % CORNERS[corner],
            "icost vcost vbncost 10u",
            ("xcost vbncost vbpcost vbccost vcost 0 csl_bias" if vbc
             else "xcost vbncost vbpcost vcost 0 csl_bias")]
    measure = ["meas tran cost_charge integ i(vcost) from=$&settle_from to=$&settle_to",
               "let cost = -cost_charge / 10n * 1e6",
               'echo "bias_current_ua = $&cost"']
    body = []
    for line in lines[1:]:
        if line.strip() == ".control":
            body.extend(cost)
        if line.strip() == ".endc":
            body.extend(measure)
        body.append(line)
    header = [lines[0],
              ".lib cornerMOSlv.lib mos_%s" % corner,
              ".temp %s" % temperature,
              ".include %s" % os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref",
                                           "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice"),
              variant]
    return "\n".join(header + body) + "\n"


def simulate(folder):
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1", OMP_WAIT_POLICY="passive")
    result = subprocess.run(["ngspice", "-b", "-D", "num_threads=1", "deck.sp"], cwd=folder,
                            stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True, env=environment)
    with open(os.path.join(folder, "ngspice.log"), "w") as log:
        log.write(result.stdout)
    return result.returncode, result.stdout


def figures(output, where):
    values = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.M):
        if name in FIGURES:
            try:
                values.setdefault(name, []).append(float(value))
            except ValueError:
                raise StudyError("%s: %s = %s is not a number" % (where, name, value))
    for line in output.splitlines():
        if re.match(r"^\s*error", line, re.I):
            raise StudyError("%s: ngspice reported: %s" % (where, line.strip()))
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise StudyError("%s: no value printed for %s" % (where, ", ".join(missing)))
    return values


def worst(name, values):
    if name in LEAST:
        return min(values)
    return max(values, key=abs)


def main(argv):
    parser = argparse.ArgumentParser(description="group supply study on schematic variants")
    parser.add_argument("--out", required=True)
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--point", action="append", default=[])
    parser.add_argument("variants", nargs="+")
    options = parser.parse_args(argv)
    points = [(corner, temperature) for corner in CORNERS for temperature in TEMPERATURES]
    if options.point:
        chosen = []
        for point in options.point:
            corner, _, temperature = point.partition(":")
            if corner not in CORNERS or not re.fullmatch(r"-?\d+", temperature) \
                    or int(temperature) not in TEMPERATURES:
                raise StudyError("--point %s is not one of %s at %s C" % (
                    point, " or ".join(CORNERS), ", ".join(map(str, TEMPERATURES))))
            chosen.append((corner, int(temperature)))
        points = chosen
    if options.jobs < 1:
        raise StudyError("--jobs must be at least 1")
    if "PDK_ROOT" not in os.environ:
        raise StudyError("PDK_ROOT is not set")
    if shutil.which("ngspice") is None:
        raise StudyError("ngspice is not on PATH")
    spiceinit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    with open(BENCH) as handle:
        bench = handle.read()

    runs = []
    for path in options.variants:
        if not os.path.isfile(path):
            raise StudyError("%s: file not found" % path)
        with open(path) as handle:
            variant = handle.read()
        name = os.path.splitext(os.path.basename(path))[0]
        for corner, temperature in points:
            folder = os.path.join(options.out, "%s_%s_%s" % (name, corner, temperature))
            shutil.rmtree(folder, ignore_errors=True)
            os.makedirs(folder)
            shutil.copy(spiceinit, folder)
            # ngspice starts a second OpenMP thread unless its init file sets num_threads;
            # -D num_threads=1 on the command line does not reach it
            with open(os.path.join(folder, ".spiceinit"), "a") as handle:
                handle.write("set num_threads=1\n")
            with open(os.path.join(folder, "deck.sp"), "w") as handle:
                handle.write(deck(bench, variant, corner, temperature))
            runs.append((name, corner, temperature, folder))

    results = {}
    with concurrent.futures.ThreadPoolExecutor(options.jobs) as pool:
        futures = {pool.submit(simulate, run[3]): run for run in runs}
        for done, future in enumerate(concurrent.futures.as_completed(futures), 1):
            name, corner, temperature, folder = futures[future]
            print("ran %s %s %s C, %d of %d" % (name, corner, temperature, done, len(runs)),
                  file=sys.stderr, flush=True)
            results[(name, corner, temperature)] = future.result()

    # first failure in run order, so that the message does not depend on timing
    table = {}
    for name, corner, temperature, folder in runs:
        status, output = results[(name, corner, temperature)]
        where = "%s at %s, %s C (%s)" % (name, corner, temperature, folder)
        if status != 0:
            raise StudyError("%s: ngspice exited with %d" % (where, status))
        for figure, values in figures(output, where).items():
            table.setdefault(name, {}).setdefault(figure, []).extend(values)

    print("| variant | " + " | ".join(FIGURES) + " |")
    print("|---" * (len(FIGURES) + 1) + "|")
    for name in dict.fromkeys(run[0] for run in runs):
        print("| %s | " % name + " | ".join("%.2f" % worst(figure, table[name][figure])
                                           for figure in FIGURES) + " |")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except StudyError as error:
        print("study: %s" % error, file=sys.stderr)
        sys.exit(1)
