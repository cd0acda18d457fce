# ---------------------------------------------------------------------
# model.py  model bench: block runs, the model, the chain
# ---------------------------------------------------------------------

import math
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from schivo import acp
from schivo.deck import ROOT, cut_cell, ngspice, run_seeded, write_deck
from schivo.measure import carrier_ratio, transducer_gain_db, worst
from schivo.model import HIGH, LOW, RANGES, BiasLaw, Compression, Driver, GainLaw, amplitude_of
from schivo.post import run, run_folder
from schivo.sweep import range_figures, read_ranges, read_rows
from schivo.wrdata import read_wrdata

DECKS = ROOT / "bench" / "model"

FREQ = 2.44e9
PERIOD = 1.0 / FREQ

# ngspice processes that share the power staircases
POWER_LANES = 2

# power staircase of rf_power.sp
LEVELS_DBM = [-40.0, -30.0, -24.0] + [-20.0 + 2.0 * k for k in range(12)]
HOLD = 5e-9
WINDOW_PERIODS = 4

# Step length by table current (mA). The gate's bias network settles
# more slowly at low current, so those tables need longer steps to read
# within 0.05 dB of a staircase of 8 ns steps.
STEPS = ((0.9, 4e-9), (0.25, 5e-9), (0.0, 6e-9))

# chain points a range, 20 mV off the bias law's 40 mV grid
CHAIN_POINTS = 16

# tables at the peak current and 8 dB of current apart below it
TABLE_STEP_DB = 8.0

# the radio's drive, at which the ACP and the gain law at drive are taken:
# the input that gives this output at peak gain
ACP_OUTPUT_DBM = -6.0
ACP_SEED = 1


# =========================== block runs ==============================

# the RF mirror's nets, and the RF block's nets that carry its RF current
MIRROR_PORTS = ["VDD", "VSS", "PD", "RANGE", "IBIAS", "VCAS"]
RF_NETS = ["RFIN", "RFOUT", "LX"]


def bias_law(folder):
    """IBIAS (mA) that the bias core sinks into the RF mirror, over VCTRL.

    Returns {range: rows of VCTRL, IBIAS, VBN, VCAS, V_P}.
    """
    folder.mkdir(parents=True, exist_ok=True)
    mirror = cut_cell(os.environ["SIGNOFF_NETLIST"], "rf_stage", MIRROR_PORTS, RF_NETS,
                      "rf_stage_mirror")
    (folder / "rf_stage_mirror.spice").write_text(mirror)
    run_seeded(DECKS / "bias_law.sp", folder)
    return read_ranges(folder / "law.txt", "law", 6)


# the RF block with its cascode gate brought out for an ideal source
IDEAL_CASCODE = ("rf_stage", ["VCAS"], "rf_stage_vcas")


class Mirror:
    """RF current (mA) against IBIAS (A) in each range."""

    def __init__(self, rows):
        self._tables = {}
        for rng in RANGES:
            chosen = rows[rows[:, 0] == rng]
            ibias, current = chosen[:, 1], chosen[:, 2]
            if np.any(np.diff(ibias) <= 0.0):
                raise ValueError(f"the mirror sweep of range {rng} is not in rising IBIAS")
            if ibias.size < 20 or np.any(ibias <= 0.0) or np.any(current <= 0.0):
                raise ValueError(f"the mirror sweep of range {rng} is short or not positive")
            if np.any(np.diff(current) <= 0.0):
                raise ValueError(f"the RF current of range {rng} does not rise with IBIAS")
            self._tables[rng] = (np.log(ibias), np.log(current))

    def __call__(self, ibias, rng):
        log_ibias, log_current = self._tables[rng]
        return self._interpolate(ibias, log_ibias, log_current, "IBIAS", "A", rng)

    def ibias(self, current, rng):
        """IBIAS (A) that gives an RF current (mA)."""
        log_ibias, log_current = self._tables[rng]
        return self._interpolate(current, log_current, log_ibias, "RF current", "mA", rng)

    @staticmethod
    def _interpolate(given, log_from, log_to, name, unit, rng):
        value = np.log(np.asarray(given, dtype=float))
        if np.any(value < log_from[0]) or np.any(value > log_from[-1]):
            raise ValueError(f"{name} {np.min(given):.4g}..{np.max(given):.4g} {unit} is "
                             f"outside the mirror sweep of range {rng}")
        return np.exp(np.interp(value, log_from, log_to))


def gain_sweep(folder, vcas):
    """RF current of the RF stage in both ranges, and its gain over IBIAS.

    Returns the Mirror, and IBIAS (A), RF current (mA) and complex gain
    of the high-range gain sweep.
    """
    ngspice(write_deck(DECKS / "rf_gain.sp", folder, {"vcas": vcas}, expose=IDEAL_CASCODE))
    mirror = Mirror(read_rows(folder / "mirror.txt", "mirror", 3))
    rows = read_rows(folder / "rf.txt", "rf", 3)
    # source EMF is 1 V
    return mirror, rows[:, 0], mirror(rows[:, 0], HIGH), 2.0 * (rows[:, 1] + 1j * rows[:, 2])


def staircase_step(current):
    for least, step in STEPS:
        if current >= least:
            return step
    raise ValueError(f"table current {current} mA is not positive")


def power_sweeps(folder, tables, vcas):
    """Complex gain at each input level for each (IBIAS, step) of tables.

    The staircases run in two ngspice processes side by side, each of
    which loads the kit's models once and runs its tables one after the
    other. Returns one row a table, in the order of LEVELS_DBM.
    """
    def staircases(lane):
        lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
        for k in range(lane, len(tables), POWER_LANES):
            ibias, step = tables[k]
            stop = HOLD + (len(LEVELS_DBM) - 1) * step
            lines += [f"alterparam ibias = {ibias:.6g}", f"alterparam step = {step:.6g}", "reset",
                      f"tran 2p {stop:.6g} 0 10p", "linearize v(rfsrc) v(rfout)",
                      f"wrdata ../power_{k}.txt v(rfsrc) v(rfout)", "destroy all"]
        lines.append(".endc")
        ngspice(write_deck(DECKS / "rf_power.sp", folder / f"lane_{lane}",
                           {"vcas": vcas, "hold": HOLD}, control="\n".join(lines),
                           expose=IDEAL_CASCODE))

    folder.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=POWER_LANES) as pool:
        for done in [pool.submit(staircases, lane) for lane in range(POWER_LANES)]:
            done.result()

    rows = []
    for k, (_, step) in enumerate(tables):
        data = read_wrdata(folder / f"power_{k}.txt", ["time", "v(rfsrc)", "v(rfout)"])
        gains = []
        for level in range(len(LEVELS_DBM)):
            stop = HOLD + level * step - 0.2e-9
            # the last whole periods of each step, EMF to load voltage
            ratio = carrier_ratio(data["time"], data["v(rfout)"], data["v(rfsrc)"],
                                  stop - WINDOW_PERIODS * PERIOD, stop, FREQ)
            gains.append(2.0 * ratio)
        rows.append(np.array(gains))
    return rows


def chain_gains(folder):
    """Whole-chain carrier gain in dB, {range: (VCTRL, gain)}."""
    run_seeded(DECKS / "chain.sp", folder)
    ranges = read_ranges(folder / "chain.txt", "chain", 4, CHAIN_POINTS)
    # source EMF is 1 V
    return {rng: (rows[:, 0], transducer_gain_db(rows[:, 1] + 1j * rows[:, 2], 1.0))
            for rng, rows in ranges.items()}


# =========================== figures =================================

def acp_figures(driver, amplitude, folder):
    """ACP of the driver's output at -6 dBm and of the ideal signal.

    amplitude is the single tone's input for -6 dBm out, which serves the
    test signal too, because its envelope is constant.
    """
    signal, rate = acp.reference_signal(seed=ACP_SEED)
    nonlinearity = driver.nonlinearity(1.2, HIGH)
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


def drive_figures(driver, amplitude, law, folder):
    """Gain law at the input amplitude that gives -6 dBm at peak gain.

    Writes drive.txt, the .ac law and the law at drive over the bias law's
    VCTRL points, and returns the linearity, span and overlap there.
    """
    curves = {}
    with open(folder / "drive.txt", "w") as handle:
        for rng in RANGES:
            vctrl = law[rng][:, 0]
            small = driver.gain_db(vctrl, rng)
            at_drive = driver.gain_at_drive_db(amplitude, vctrl, rng)
            curves[rng] = (vctrl, at_drive)
            for v, g0, g in zip(vctrl, small, at_drive):
                handle.write(f"drive {rng} {v:.2f} {g0:.4f} {g:.4f}\n")

    figures = range_figures(curves)
    return {
        "drive_lin_err_db": figures["lin_err_db"],
        "drive_span_db": figures["span_db"],
        "drive_overlap_db": figures["overlap_db"],
    }


def main():
    folder = Path(run_folder())

    # the whole chain runs beside the block runs, on a core of its own
    chain = ThreadPoolExecutor(max_workers=1).submit(chain_gains, folder / "chain")

    # IBIAS from the reference and bias core into the RF mirror
    law = bias_law(folder / "bias_law")
    vcas = float(np.median(np.concatenate([law[rng][:, 3] for rng in RANGES])))
    print(f"vcas_v = {vcas:.4f}")

    # the RF stage alone: its mirror and its small-signal gain law
    mirror, ibias, current, gain = gain_sweep(folder / "rf_gain", vcas)
    bias = BiasLaw({rng: (law[rng][:, 0], mirror(1e-3 * law[rng][:, 1], rng)) for rng in RANGES})
    currents = np.concatenate([bias.current(law[rng][:, 0], rng) for rng in RANGES])
    # the last table may lie up to TABLE_STEP_DB below the least current
    keep = (current > 0.25 * currents.min()) & (current < 1.5 * currents.max())
    if np.count_nonzero(keep) < 20:
        raise ValueError("the RF stage sweep holds too few points in the bias law's range")
    gain_law = GainLaw(current[keep], gain[keep])
    peak_current = float(bias.current(1.2, HIGH))
    with open(folder / "alpha.txt", "w") as handle:
        for i in np.geomspace(currents.min(), currents.max(), 60):
            handle.write(f"alpha {i:.5f} {float(gain_law.alpha(i)):.4f}\n")

    # power staircases at the peak current and below it
    targets = [peak_current]
    while targets[-1] > currents.min():
        targets.append(targets[-1] / 10.0 ** (TABLE_STEP_DB / 20.0))
    table_ibias = [1e-3 * float(law[HIGH][-1, 1])]
    table_ibias += [float(mirror.ibias(i, HIGH)) for i in targets[1:]]
    table_current = [float(mirror(i, HIGH)) for i in table_ibias]
    rows = power_sweeps(folder / "power",
                        [(i, staircase_step(c)) for i, c in zip(table_ibias, table_current)], vcas)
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

    # the whole chain between the bias law's points
    errors = []
    with open(folder / "curves.txt", "w") as handle:
        for rng, (vctrl, chain_db) in chain.result().items():
            for v, measured in zip(vctrl, chain_db):
                model_db = float(driver.gain_db(v, rng))
                errors.append(abs(model_db - measured))
                handle.write(f"curve {rng} {v:.2f} {model_db:.4f} {measured:.4f}\n")
    print(f"gain_err_db = {worst(errors, 'max'):.4f}")

    # law constants and large-signal figures
    for rng, name in ((HIGH, "high"), (LOW, "low")):
        k, _ = bias.fit(rng)
        print(f"k_{name}_per_v = {k:.4f}")
    print(f"peak_db = {float(driver.gain_db(1.2, HIGH)):.4f}")
    print(f"op1db_dbm = {driver.compression_point_dbm(1.2, HIGH):.3f}")
    drive = driver.drive_for(ACP_OUTPUT_DBM)
    for name, value in acp_figures(driver, drive, folder).items():
        print(f"{name} = {value:.3f}")
    for name, value in drive_figures(driver, drive, law, folder).items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    run(main, "model.py")
