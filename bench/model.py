# ---------------------------------------------------------------------
# model.py  model bench: block runs, the model, the chain
# ---------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np

from schivo import acp
from schivo.deck import ROOT, ngspice, write_deck
from schivo.measure import carrier_ratio, transducer_gain_db, worst
from schivo.model import HIGH, LOW, RANGES, BiasLaw, Compression, Driver, GainLaw
from schivo.post import run, run_folder
from schivo.sweep import read_points, read_ranges, read_rows
from schivo.wrdata import read_wrdata

DECKS = ROOT / "bench" / "model"

FREQ = 2.44e9
PERIOD = 1.0 / FREQ
STEP = 8e-9
LEVELS_DBM = [-40.0 + 2.0 * k for k in range(22)]

# tables at the peak current and 5 dB of current apart below it
TABLE_STEP_DB = 5.0

ACP_OUTPUT_DBM = -6.0
ACP_SEED = 1


# =========================== block runs ==============================

def bias_law(folder):
    """Rows of VCTRL, RF current, IBIAS node voltage, VCAS and V_P for each range."""
    ngspice(write_deck(DECKS / "bias_law.sp", folder))
    return read_ranges(folder / "law.txt", "law", 6)


# the RF block with its cascode gate brought out for an ideal source
IDEAL_CASCODE = ("rf_stage", ["VCAS"], "rf_stage_vcas")


def gain_sweep(folder, vcas):
    """Small-signal gain of the RF stage over its bias current."""
    ngspice(write_deck(DECKS / "rf_gain.sp", folder, {"vcas": vcas}, expose=IDEAL_CASCODE))
    rows = read_rows(folder / "rf.txt", "rf", 4)
    # source EMF is 1 V
    return rows[:, 0], rows[:, 1], 2.0 * (rows[:, 2] + 1j * rows[:, 3])


def power_sweep(folder, ibias, vcas):
    """Complex gain at each input level, one bias; rows as LEVELS_DBM."""
    ngspice(write_deck(DECKS / "rf_power.sp", folder, {"ibias": ibias, "vcas": vcas},
                           expose=IDEAL_CASCODE))
    data = read_wrdata(folder / "power.txt", ["time", "v(rfsrc)", "v(rfout)"])
    gains = []
    for k in range(len(LEVELS_DBM)):
        stop = (k + 1) * STEP - 0.2e-9
        # the last 12 whole periods of each step, EMF to load voltage
        ratio = carrier_ratio(data["time"], data["v(rfout)"], data["v(rfsrc)"],
                              stop - 12 * PERIOD, stop, FREQ)
        gains.append(2.0 * ratio)
    return np.array(gains)


# =========================== figures =================================

def amplitude_of(level_dbm):
    """Envelope amplitude, in root watts, of an available power in dBm."""
    return math.sqrt(1e-3 * 10.0 ** (level_dbm / 10.0))


def acp_figures(driver, folder):
    """ACP of the driver's output at -6 dBm and of the ideal signal."""
    signal, rate = acp.reference_signal(seed=ACP_SEED)
    nonlinearity = driver.nonlinearity(1.2, HIGH)

    # input level for -6 dBm out; the envelope is constant, so one amplitude
    target = amplitude_of(ACP_OUTPUT_DBM)
    amplitude = target / abs(nonlinearity.small_signal)
    for _ in range(50):
        amplitude *= target / (amplitude * abs(nonlinearity.gain(amplitude)))
    output = nonlinearity(amplitude * signal)
    p_out = 10.0 * np.log10(np.mean(np.abs(output) ** 2) * 1e3)
    if abs(p_out - ACP_OUTPUT_DBM) > 0.01:
        raise ValueError(f"output level {p_out:.3f} dBm missed {ACP_OUTPUT_DBM} dBm")

    freq, psd = acp.spectrum(output, rate)
    _, psd_ideal = acp.spectrum(amplitude * signal, rate)
    with open(folder / "spectrum.txt", "w") as handle:
        for f, p, q in zip(freq, psd, psd_ideal):
            if abs(f) <= 8e6:
                handle.write(f"spectrum {f:.1f} {p:.6e} {q:.6e}\n")
    return {
        "acp_dbc": acp.acp_dbc(output, rate),
        "acp_ideal_dbc": acp.acp_dbc(signal, rate),
        "acp_pin_dbm": 10.0 * math.log10(amplitude ** 2 * 1e3),
    }


def main():
    folder = Path(run_folder())

    # bias law: reference, bias core and the RF common source at DC
    law = bias_law(folder / "bias_law")
    vcas = float(np.median(np.concatenate([law[rng][:, 3] for rng in RANGES])))
    bias = BiasLaw({rng: (law[rng][:, 0], law[rng][:, 1]) for rng in RANGES})
    currents = np.concatenate([law[rng][:, 1] for rng in RANGES])
    print(f"vcas_v = {vcas:.4f}")

    # small-signal gain law of the RF stage alone
    ibias, current, gain = gain_sweep(folder / "rf_gain", vcas)
    keep = (current > 0.5 * currents.min()) & (current < 1.5 * currents.max())
    if np.count_nonzero(keep) < 20:
        raise ValueError("the RF stage sweep holds too few points in the bias law's range")
    gain_law = GainLaw(current[keep], gain[keep])
    with open(folder / "alpha.txt", "w") as handle:
        for i in np.geomspace(currents.min(), currents.max(), 60):
            handle.write(f"alpha {i:.5f} {float(gain_law.alpha(i)):.4f}\n")

    # power sweeps at the peak current and below it
    peak_current = law[HIGH][-1, 1]
    targets = [peak_current]
    while targets[-1] > currents.min():
        targets.append(targets[-1] / 10.0 ** (TABLE_STEP_DB / 20.0))
    log_current = np.log(current[keep])
    log_ibias = np.log(ibias[keep])
    table_ibias = [float(np.exp(np.interp(math.log(i), log_current, log_ibias))) for i in targets]
    table_current = [float(np.exp(np.interp(math.log(i), log_ibias, log_current)))
                     for i in table_ibias]
    rows = [power_sweep(folder / f"power_{k}", i, vcas) for k, i in enumerate(table_ibias)]
    order = np.argsort(table_current)
    amplitude = np.array([amplitude_of(level) for level in LEVELS_DBM])
    compression = Compression(np.array(table_current)[order], amplitude,
                              [rows[k] for k in order])
    with open(folder / "amam.txt", "w") as handle:
        for i, row in zip(table_current, rows):
            for level, g in zip(LEVELS_DBM, row):
                handle.write(f"amam {i:.5f} {level:.1f} {20 * math.log10(abs(g)):.4f} "
                             f"{math.degrees(np.angle(g)):.3f}\n")
    table_error = max(abs(20 * math.log10(abs(row[0]) / abs(gain_law(i))))
                      for i, row in zip(table_current, rows))
    print(f"table_small_signal_err_db = {table_error:.4f}")

    driver = Driver(bias, gain_law, compression)

    # the whole chain's gain sweep, the gain bench's own deck
    chain_folder = folder / "chain"
    ngspice(write_deck(ROOT / "bench" / "gain.sp", chain_folder))
    points = read_points(chain_folder / "points.txt")
    errors = []
    with open(folder / "curves.txt", "w") as handle:
        for rng in RANGES:
            for vctrl, v_out, _, _ in points[rng]:
                # source EMF is 1 V
                chain_db = transducer_gain_db(v_out, 1.0)
                model_db = float(driver.gain_db(vctrl, rng))
                errors.append(abs(model_db - chain_db))
                handle.write(f"curve {rng} {vctrl:.2f} {model_db:.4f} {chain_db:.4f}\n")
    print(f"gain_err_db = {worst(errors, 'max'):.4f}")

    # law constants and large-signal figures
    for rng, name in ((HIGH, "high"), (LOW, "low")):
        k, _ = bias.fit(rng)
        print(f"k_{name}_per_v = {k:.4f}")
    print(f"peak_db = {float(driver.gain_db(1.2, HIGH)):.4f}")
    print(f"op1db_dbm = {driver.compression_point_dbm(1.2, HIGH):.3f}")
    for name, value in acp_figures(driver, folder).items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    run(main, "model.py")
