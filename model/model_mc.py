import datetime
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from temp_sweep import CORNERS, OSDI, REPLICA, SPICEINIT, RecordError, corner_inputs  # noqa: E402
from runlog import read_once  # noqa: E402

OUTPUTS = 4
DRAWS = 5000
SEED = 20261222
TEMPS = (-20.0, 27.0, 85.0)
# fitted parameters that mismatch moves, as bias_gen's names and the model bench prints them
SPREAD = {"imaster": "fit_imaster_ua", "tc1": "fit_tc1_ppm", "ratio1": "fit_ratio1", "ratio2": "fit_ratio2",
          "ratio3": "fit_ratio3", "ratio4": "fit_ratio4"}
SCALE = {"imaster": 1e-6, "tc1": 1e-6}


# INPUTS
def read_sample(path):
    """{parameter: value} in the model's own units from one sample's model bench log."""
    printed = read_once(path, list(SPREAD.values()))
    return {name: printed[figure] * SCALE.get(name, 1.0) for name, figure in SPREAD.items()}


def read_samples(folder):
    """One row a sample, columns in SPREAD's order, from the sample folders of a mismatch run."""
    logs = sorted(folder.glob("*_sample_*/command.log"), key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    if len(logs) < 10:
        raise RecordError(f"{len(logs)} mismatch samples in {folder}, too few for a spread")
    return np.array([[read_sample(log)[name] for name in SPREAD] for log in logs])


def spread(samples):
    """Mean and covariance of the parameters' deviations: relative for currents and ratios,
    absolute for tc1, whose mean sits near zero spread."""
    mean = samples.mean(axis=0)
    deviations = samples - mean
    relative = [name != "tc1" for name in SPREAD]
    deviations[:, relative] /= mean[relative]
    return mean, np.cov(deviations, rowvar=False)


def draw(covariance, count, seed):
    rng = np.random.default_rng(seed)
    return rng.multivariate_normal(np.zeros(len(SPREAD)), covariance, size=count)


def nominal(card_path):
    """{name: value} of a bias_gen .model card."""
    words = card_path.read_text().split()
    if words[:3] != [".model", "fitted", "bias_gen"]:
        raise RecordError(f"{card_path}: not a bias_gen model card")
    values = {}
    for word in words[3:]:
        name, equals, value = word.partition("=")
        try:
            values[name] = float(value)
        except ValueError:
            raise RecordError(f"{card_path}: bad parameter {word!r}")
    missing = [name for name in SPREAD if name not in values]
    if missing:
        raise RecordError(f"{card_path}: no {missing[0]}")
    return values


def applied(base, deviation):
    """Model parameters of one draw."""
    values = {}
    for index, name in enumerate(SPREAD):
        if name == "tc1":
            values[name] = base[name] + deviation[index]
        else:
            values[name] = base[name] * (1 + deviation[index])
    return values


# MONTE CARLO ON THE MODEL
def deck(header, card, draws, base):
    lines = ["Model Monte Carlo, four outputs into channel replicas", f".include {header}", f".include {REPLICA}",
             f".include {card}", "VSUP vsrc 0 {vdd}", "RSUP vsrc VDD 10", "NGEN VDD 0 IM1 IM2 IM3 IM4 fitted"]
    for out in range(1, OUTPUTS + 1):
        lines += [f"VM{out} IM{out} TM{out} 0", f"XRM{out} TM{out} XM{out} 0 replica_pair"]
    probes = " ".join(f"$&i(vm{out})" for out in range(1, OUTPUTS + 1))
    lines += [".control", f"pre_osdi {OSDI}"]
    for index, deviation in enumerate(draws):
        for name, value in applied(base, deviation).items():
            lines.append(f"altermod fitted {name}={value:.9e}")
        for temp in TEMPS:
            lines += [f"option temp={temp}", "op", f'echo "draw {index} {temp} {probes}"', "destroy all"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def read_draws(text, count):
    """currents[draw][temperature][output] from the draw lines of the log."""
    currents = np.full((count, len(TEMPS), OUTPUTS), np.nan)
    for line in text.splitlines():
        words = line.split()
        if words[:1] != ["draw"]:
            continue
        try:
            index, temp = int(words[1]), float(words[2])
            values = [float(word) for word in words[3:]]
            currents[index, TEMPS.index(temp)] = values
        except (IndexError, ValueError):
            raise RecordError(f"bad draw line {line!r}")
    if np.isnan(currents).any():
        raise RecordError(f"{int(np.isnan(currents).any(axis=(1, 2)).sum())} draws gave no currents")
    return currents


def run(folder, header, card, draws, base):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "mc.sp").write_text(deck(header, card, draws, base))
    done = subprocess.run(["ngspice", "-b", "mc.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "mc.log").write_text(done.stdout[-20000:] + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|Fatal)\b", done.stdout + done.stderr):
        raise RecordError(f"ngspice failed, see {folder / 'mc.log'}")
    return read_draws(done.stdout, len(draws))


# STATISTICS
def pair_delta(first, second):
    return (first - second) / (0.5 * (first + second))


def statistics(currents):
    """Per temperature: mean, sigma over mean and extremes of every output, the sigma of
    (I1 - I2) over their mean, and that sigma pooled over all six pairs of outputs."""
    found = []
    for index, temp in enumerate(TEMPS):
        values = currents[:, index, :]
        pairs = []
        for first in range(OUTPUTS):
            for second in range(first + 1, OUTPUTS):
                pairs.append(pair_delta(values[:, first], values[:, second]).std(ddof=1))
        found.append({"temp": temp, "mean_ua": 1e6 * values.mean(), "sigma_pct": 100 * values.std() / values.mean(),
                      "least_ua": 1e6 * values.min(), "greatest_ua": 1e6 * values.max(),
                      "delta_sigma_pct": 100 * pairs[0], "pairs_sigma_pct": 100 * np.sqrt(np.mean(np.square(pairs)))})
    return found


def write_table(path, samples, results):
    today = datetime.date.today().isoformat()
    lines = [f"# Generated by model/model_mc.py (make model-mc) on {today}.",
             f"# {DRAWS} fixed-seed draws (seed {SEED}) of the Verilog-A model at each corner, parameter spread",
             f"# from {samples} block mismatch samples at tt. Every output into a channel replica. Model figures.",
             "corner temp_c mean_ua sigma_pct least_ua greatest_ua delta_sigma_pct pairs_sigma_pct"]
    for corner, rows in results.items():
        for row in rows:
            lines.append(f"{corner:6} {row['temp']:6.0f} {row['mean_ua']:8.4f} {row['sigma_pct']:9.4f} "
                         f"{row['least_ua']:8.4f} {row['greatest_ua']:11.4f} {row['delta_sigma_pct']:15.4f} "
                         f"{row['pairs_sigma_pct']:15.4f}")
    path.write_text("\n".join(lines) + "\n")


def plot(path, currents_by_corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for corner, currents in currents_by_corner.items():
        for index, temp in enumerate(TEMPS):
            if temp in (TEMPS[0], TEMPS[-1]):
                axes.hist(1e6 * currents[:, index, :].ravel(), bins=80, histtype="step",
                          label=f"{corner} {temp:.0f} C")
    axes.set_xlabel("output current (uA)")
    axes.set_ylabel("outputs")
    axes.set_title(f"Output spread, {DRAWS} draws a corner (model)")
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv):
    if len(argv) != 5:
        print("usage: model_mc.py MODEL_RUN_FOLDER MISMATCH_RUN_FOLDER OUT_FOLDER DOC_FOLDER", file=sys.stderr)
        return 2
    runs, mismatch, out, doc = (Path(arg).resolve() for arg in argv[1:])
    try:
        if not OSDI.is_file():
            raise RecordError(f"no compiled model at {OSDI}: run make model")
        samples = read_samples(mismatch)
        _, covariance = spread(samples)
        sigmas = np.sqrt(np.diag(covariance))
        print(f"{len(samples)} block mismatch samples: " +
              ", ".join(f"{name} sigma {100 * sigma:.4f}%" if name != "tc1" else f"tc1 sigma {1e6 * sigma:.2f} ppm/K"
                        for name, sigma in zip(SPREAD, sigmas)))
        draws = draw(covariance, DRAWS, SEED)
        results, currents_by_corner = {}, {}
        for corner in CORNERS:
            header, card, _ = corner_inputs(runs, corner)
            currents = run(out / corner, header, card, draws, nominal(card))
            currents_by_corner[corner] = currents
            results[corner] = statistics(currents)
            for row in results[corner]:
                print(f"{corner} {row['temp']:.0f} C: mean {row['mean_ua']:.4f} uA, sigma {row['sigma_pct']:.3f}%, "
                      f"{row['least_ua']:.4f} to {row['greatest_ua']:.4f} uA, I1 - I2 sigma "
                      f"{row['delta_sigma_pct']:.4f}%, all pairs {row['pairs_sigma_pct']:.4f}% (model)")
    except RecordError as err:
        print(f"model_mc.py: {err}", file=sys.stderr)
        return 1
    write_table(doc / "model_mc.txt", len(samples), results)
    plot(doc / "model_mc.png", currents_by_corner)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
