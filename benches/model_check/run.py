"""model_check: block runs give the timed model its parameters, then the model meets the transistors."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from measure import model_check as figures  # noqa: E402
from measure import read_access  # noqa: E402
from measure.wrdata import DataError, read_table  # noqa: E402

BENCH = ROOT / "benches" / "model_check"
MODEL = ROOT / "model" / "jervale_macro.sv"
TESTBENCH = BENCH / "model_tb.sv"
SENSE_MARGIN_V = read_access.SENSE_MARGIN_MV / 1000
VREF_RATIO = 0.8
SPICE_INIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"


class RunError(Exception):
    pass


def column_is_flat(netlist):
    """True when the netlist's jervale_column is an extraction, whose inner nets are x1_n, not x1.n."""
    text = Path(netlist).read_text()
    match = re.search(r"^\.subckt\s+jervale_column\b(.*?)^\.ends", text, re.S | re.M | re.I)
    if match is None:
        raise RunError(f"{netlist} holds no jervale_column")
    return re.search(r"^xcell0\s", match.group(1), re.M | re.I) is None


def map_column_nets(text, flat):
    if not flat:
        return text
    return re.sub(r"\b(xcol\w*)\.(xcell\d+|xdummy|xsense|xpre)\.(\w+)", r"\1.\2_\3", text, flags=re.I)


def write_deck(folder, name, title, body, params, flat):
    lines = [title,
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}"]
    lines += [f".param {key}={value:.6g}" for key, value in params.items()]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n" + map_column_nets(body, flat))
    return deck


def spice(folder, deck):
    log = deck.with_suffix(".log")
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0 or re.search(r"^\s*error", text, re.M | re.I):
        raise RunError(f"ngspice failed on {deck.name}, see {log}")


def block_body(name, vdd):
    lines = (BENCH / f"{name}.sp").read_text().splitlines()
    return "\n".join(lines[1:]).replace("@vdd@", f"{vdd:.6g}") + "\n"


def transistor_body():
    """benches/read_access.sp below its title line."""
    lines = (ROOT / "benches" / "read_access.sp").read_text().splitlines()
    return "\n".join(lines[1:]) + "\n"


def run_model(folder, params_file, vdd):
    binary = folder / "model_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(TESTBENCH), str(MODEL)],
                   check=True, cwd=folder)
    result = subprocess.run(["vvp", "-n", str(binary), f"+jervale_params={params_file}",
                             f"+vdd={vdd:.6g}", f"+vref={VREF_RATIO * vdd:.6g}"],
                            cwd=folder, capture_output=True, text=True)
    (folder / "model_tb.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RunError(f"the model run failed: {(result.stdout + result.stderr).strip()[-400:]}")
    return figures.model_figures(result.stdout)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    flat = column_is_flat(os.environ["SIGNOFF_NETLIST"])
    (folder / ".spiceinit").write_text(SPICE_INIT)

    # cell, keeper and replica trip point
    deck = write_deck(folder, "cell_read", "model_check: cell read current", block_body("cell_read", vdd), {}, flat)
    spice(folder, deck)
    params = figures.cell_read(read_table(folder / "cell_read.dat", figures.CELL_READ_COLUMNS), vdd)

    # bitline capacitances
    low = params["v_rep_trip_v"]
    deck = write_deck(folder, "bitline_charge", "model_check: RBL capacitance",
                      block_body("bitline_charge", vdd), {"vlow": low}, flat)
    spice(folder, deck)
    params.update(figures.bitline_charge(read_table(folder / "bitline_charge.dat", figures.CHARGE_COLUMNS), vdd, low))

    # wordline, replica and sense path
    deck = write_deck(folder, "read_path", "model_check: wordline, replica and sense path",
                      block_body("read_path", vdd), {"i_cell": params["i_cell_read_ua"] * 1e-6}, flat)
    spice(folder, deck)
    path = figures.read_path(read_table(folder / "read_path.dat", figures.READ_PATH_COLUMNS), low)
    block_rwl_to_sae = path.pop("block_rwl_to_sae_ns")
    params.update(path)
    params["v_sense_margin_v"] = SENSE_MARGIN_V

    # standby currents
    deck = write_deck(folder, "leakage", "model_check: standby current by block", block_body("leakage", vdd), {}, flat)
    spice(folder, deck)
    params.update(figures.leakage(read_table(folder / "leakage.dat", figures.LEAKAGE_COLUMNS)))

    # the model
    params_file = folder / "jervale.params"
    figures.write_params(params_file, params)
    model = run_model(folder, params_file, vdd)
    model_access = max(model["model_access_1_ns"], model["model_access_0_ns"])

    # the read path on transistors
    deck = write_deck(folder, "read_access", "model_check: read access on transistors", transistor_body(), {}, flat)
    spice(folder, deck)
    transistors = read_access.measure(read_table(folder / "read_access.dat", read_access.COLUMNS))

    results = {
        "access_error_pct": figures.access_error_pct(model_access, transistors["t_access_ns"]),
        "model_access_ns": model_access,
        "transistor_access_ns": transistors["t_access_ns"],
        "model_clk_to_q_ns": model["model_clk_to_q_ns"],
        "model_q_hold_ns": model["model_q_hold_ns"],
        "model_leak_na_per_bit": model["model_leak_na_per_bit"],
        "block_rwl_to_sae_ns": block_rwl_to_sae,
        "transistor_rwl_to_sae_ns": transistors["t_rwl_to_sae_ns"],
        "transistor_sae_to_q_ns": transistors["t_sae_to_q_ns"],
    }
    for name, value in params.items():
        results[f"param_{name}"] = value
    for name, value in results.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunError, DataError, subprocess.CalledProcessError, KeyError) as error:
        print(f"model_check: {error}", file=sys.stderr)
        sys.exit(1)
