# =============================================================================
# demo.py   Trim search on the model, then the extracted core at its code
# =============================================================================

import os
import re
import shutil
import subprocess
import sys

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FOLDER = os.path.join(ROOT, "build", "demo")
TARGET = 2.0e6


def run(command, log):
    with open(os.path.join(FOLDER, log), "w") as output:
        result = subprocess.run(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT, text=True)
    text = open(os.path.join(FOLDER, log)).read()
    if result.returncode != 0:
        sys.stdout.write(text[-3000:])
        raise SystemExit(f"{command[0]} failed; see {os.path.join(FOLDER, log)}")
    return text


def main():
    params = sys.argv[1]
    if not os.path.isfile(params):
        raise SystemExit(f"no parameter file {params}")
    shutil.rmtree(FOLDER, ignore_errors=True)
    os.makedirs(os.path.join(FOLDER, "parts"))
    shutil.copy(params, os.path.join(FOLDER, "parts", "part0000.params"))

    # search on the model
    image = os.path.join(FOLDER, "search.vvp")
    run(["iverilog", "-g2012", "-o", image, "montecarlo/tansy_mc_tb.sv", "rtl/tansy_model.sv", "rtl/tansy_trim.sv"],
        "iverilog.log")
    text = run(["vvp", "-n", image, f"+parts={os.path.join(FOLDER, 'parts')}", "+count=1"], "search.log")
    found = re.search(r"^part 0 done (\d) no_clock (\d) code (\d+) periods (\d+) windows \d+(?: \d+:\d+)* "
                      r"f((?: \S+){32})$", text, re.M)
    if not found or found.group(1) != "1" or found.group(2) != "0":
        raise SystemExit(f"the search on the model gave no code; see {os.path.join(FOLDER, 'search.log')}")
    code, periods = int(found.group(3)), int(found.group(4))
    frequencies = [float(value) for value in found.group(5).split()]
    with open(os.path.join(FOLDER, "code"), "w") as handle:
        handle.write(f"{code}\n")
    print(f"model, typical, 1.2 V, 27 C: the search ended after {periods} tester clock periods on code {code}")
    print(f"model: {frequencies[code] / 1e6:.4f} MHz at code {code}, "
          f"{(frequencies[code] / TARGET - 1) * 100:+.2f}% from 2.00 MHz")

    # extracted core at that code
    text = run(["signoff", "sim", "records/records.toml", "demo", "--corner", "typical",
                "--out", os.path.join(FOLDER, "core")], "core.log")
    figures = dict(re.findall(r"(\w+)=(-?[0-9.]+)", text))
    try:
        frequency, cpu = float(figures["f_mhz"]), float(figures["cpu_s"])
    except KeyError as error:
        raise SystemExit(f"the core run printed no {error.args[0]}; see {os.path.join(FOLDER, 'core.log')}")
    print(f"extracted core: {frequency:.4f} MHz at code {code}, {(frequency * 1e6 / TARGET - 1) * 100:+.2f}% "
          f"from 2.00 MHz ({cpu:.0f} s of ngspice)")


if __name__ == "__main__":
    main()
