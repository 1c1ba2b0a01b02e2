"""The pair bench's mismatch samples rerun with some devices' draws scaled, to see which carry the spread."""

import concurrent.futures
import os
import re
import shutil
import subprocess
import sys

from weytone.measure import MeasureError, figures_in, printed_figures

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/models")
WORK = "build/mismatch"
WORKERS = 2
# ngspice skips the random draw of an agauss whose variation is zero, which would give every
# later device another draw than in the full run, so a quiet draw keeps a tiny variation
TINY = 1e-12
CORE_HBTS = ("xq1p", "xq1n", "xq2p", "xq2n")
VARIANTS = ("hbt_only", "core_hbt_only", "no_hbt", "hbt_scaled")


# Kit copies

def edit(folder, name, pattern, replacement, expected):
    path = os.path.join(folder, name)
    text = open(path, encoding="latin-1").read()
    text, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
    if count != expected:
        raise MeasureError(f"{name}: {count} edits where {expected} were expected")
    open(path, "w", encoding="latin-1").write(text)


def quiet_mos_and_passives(folder):
    for name in ("sg13g2_moslv_mismatch.lib", "sg13g2_moshv_mismatch.lib"):
        count = 8 if "lv" in name else 10
        edit(folder, name, r"^(\.param\s+\w+_mm\s*=\s*)(\S+)",
             lambda found: f"{found[1]}{float(found[2]) * TINY:g}", count)
    edit(folder, "capacitors_mod_mismatch.lib", r"agauss\(1, 0\.01,", f"agauss(1, {TINY:g},", 2)
    edit(folder, "resistors_mod_mismatch.lib", r"^\+smm_(rsh|w|l)=\S+", r"+smm_\1=0", 9)


def quiet_hbts(folder, sigma_parameter):
    if sigma_parameter:
        # only instances that pass hbt_mm_sigma=0.1 keep the kit's draw
        edit(folder, "sg13g2_hbt_mod_mismatch.lib", r"^\+mm_ok=1$", f"+mm_ok=1\n+hbt_mm_sigma={TINY:g}", 6)
        edit(folder, "sg13g2_hbt_mod_mismatch.lib", r"agauss\(1, 0\.1,", "agauss(1, hbt_mm_sigma,", 6)
    else:
        edit(folder, "sg13g2_hbt_mod_mismatch.lib", r"agauss\(1, 0\.1,", f"agauss(1, {TINY:g},", 6)


def scale_hbts(folder):
    # the kit's 10 % taken as the Nx=1 figure, falling as 1/sqrt(Nx) with the emitter area
    edit(folder, "sg13g2_hbt_mod_mismatch.lib", r"agauss\(1, 0\.1,", "agauss(1, 0.1/sqrt(Nx),", 6)


def kit_copy(variant):
    folder = os.path.join(WORK, "kits", variant)
    shutil.rmtree(folder, ignore_errors=True)
    shutil.copytree(KIT, folder)
    if variant in ("hbt_only", "core_hbt_only"):
        quiet_mos_and_passives(folder)
    if variant == "core_hbt_only":
        quiet_hbts(folder, sigma_parameter=True)
    if variant == "no_hbt":
        quiet_hbts(folder, sigma_parameter=False)
    if variant == "hbt_scaled":
        scale_hbts(folder)
    return folder


# Runs

def prepare(sample_folder, variant, kit):
    folder = os.path.join(WORK, "runs", variant, os.path.basename(sample_folder))
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    deck = open(os.path.join(sample_folder, "run.sp")).read()
    deck, count = re.subn(re.escape(KIT), os.path.abspath(kit), deck)
    if count < 6:
        raise MeasureError(f"{sample_folder}/run.sp: {count} kit paths")
    open(os.path.join(folder, "run.sp"), "w").write(deck)

    cells = open(os.path.join(sample_folder, "cells.spice")).read()
    if variant == "core_hbt_only":
        core = re.search(r"^\.subckt core .*?^\.ends", cells, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not core:
            raise MeasureError(f"{sample_folder}/cells.spice: no core")
        pattern = rf"^((?:{'|'.join(CORE_HBTS)}) .* npn13g2 .*)$"
        body, count = re.subn(pattern, r"\1 hbt_mm_sigma=0.1", core.group(0), flags=re.MULTILINE | re.IGNORECASE)
        if count != len(CORE_HBTS):
            raise MeasureError(f"{sample_folder}/cells.spice: {count} core HBTs found")
        cells = cells[:core.start()] + body + cells[core.end():]
    open(os.path.join(folder, "cells.spice"), "w").write(cells)
    return folder


def simulate(folder, spiceinit):
    environment = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=spiceinit)
    with open(os.path.join(folder, "run.log"), "w") as log:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                       env=environment, check=False)
    done = subprocess.run([sys.executable, "-m", "benches.pair"], capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=folder))
    if done.returncode != 0:
        return None
    return figures_in(done.stdout, f"{folder}: benches.pair")


def main():
    if len(sys.argv) != 2:
        print("usage: python3 -m benches.mismatch_split RUN/spec/pair", file=sys.stderr)
        sys.exit(2)
    pair = sys.argv[1]
    samples = sorted((name for name in os.listdir(pair) if re.fullmatch(r"tt_sample_\d+", name)),
                     key=lambda name: int(name.rsplit("_", 1)[1]))
    if not samples:
        raise MeasureError(f"{pair}: no samples")
    spiceinit = os.path.abspath(os.path.join(pair, "..", "..", "spice"))

    full = {name: printed_figures(os.path.join(pair, name, "post.log")) for name in samples}
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        for variant in VARIANTS:
            kit = kit_copy(variant)
            for name in samples:
                folder = prepare(os.path.join(pair, name), variant, kit)
                jobs[variant, name] = pool.submit(simulate, folder, spiceinit)
    results = {key: job.result() for key, job in jobs.items()}

    print("sample  " + "  ".join(f"{label:>15s}" for label in ("all", *VARIANTS)) + "   (f_ghz / pout_dbm)")
    for name in samples:
        cells = [full[name]] + [results[variant, name] for variant in VARIANTS]
        text = [f"{cell['f_ghz']:7.3f} {cell['pout_dbm']:6.2f}" if cell else f"{'failed':>14s}" for cell in cells]
        print(f"{name.rsplit('_', 1)[1]:>6s}  " + "  ".join(f"{item:>15s}" for item in text))
    if not all(results.values()):
        raise MeasureError("a run failed, see its run.log under build/mismatch/runs")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"mismatch_split: {error}", file=sys.stderr)
        sys.exit(1)
