import math
import os
import re
import sys
from contextlib import contextmanager
from pathlib import Path

from cedra import measure, noise
from cedra.measure import MeasurementError
from cedra.waveform import DataError, read_codes, read_columns, read_table


def pulse_figures(folder):
    small = _pulse_record(folder, 1, with_return=False)
    large = _pulse_record(folder, 80, with_return=True)

    # The peaking row judges both charges, so its figure is printed once for each
    return [
        ("peaking_ns", small.peaking_ns),
        ("peaking_ns", large.peaking_ns),
        ("return_pct", large.return_pct),
        ("peak_mv", large.peak_mv),
        ("peaking_ns_1fc", small.peaking_ns),
        ("peaking_ns_80fc", large.peaking_ns),
    ]


def linearity_figures(folder):
    records = _code_records(folder, "linearity", LINEARITY_RECORD)
    figures = []
    for code in CODES:

        # ONE POINT A RECORD
        points = []
        for path in records[code]:
            time, shaper, current = _transient(path)
            with _about(path):
                charge = measure.charge_fc(time, current)
                peak = measure.pulse(time, shaper, current, with_return=False).peak_mv
            points.append((charge, peak))
        points.sort()

        # EVERY CHARGE OF THE DECK ONCE
        charges = [charge for charge, _ in points]
        names = [_charge_name(charge) for charge in charges]
        repeated = sorted({name for name in names if names.count(name) > 1})
        if repeated:
            raise DataError(f"{folder}: two records at code {code} give the same charge ({', '.join(repeated)})")
        expected = [_charge_name(charge) for charge in CHARGES_FC]
        missing = [name for name in expected if name not in names]
        if missing:
            raise DataError(f"{folder}: code {code} has no record of charge {', '.join(missing)} (in fC, 0p5 for 0.5)")
        unexpected = [name for name in names if name not in expected]
        if unexpected:
            raise DataError(f"{folder}: code {code} has records of charge {', '.join(unexpected)}, which the deck does not give")

        # FIT
        peaks = [peak for _, peak in points]
        with _about(f"{folder} at code {code}"):
            fit = measure.linearity(charges, peaks)
        figures += [
            ("gain_mv_fc", fit.gain_mv_fc),
            ("inl_pct", fit.inl_pct),
            (f"gain_mv_fc_code{code}", fit.gain_mv_fc),
            (f"inl_pct_code{code}", fit.inl_pct),
        ]
        figures += [(f"peak_mv_{name}_code{code}", peak) for name, peak in zip(names, peaks)]
    return figures


def noise_figures(folder):
    records = _code_records(folder, "noise", NOISE_RECORD)
    figures = []
    for code in CODES:
        if sorted(path.name for path in records[code]) != sorted(f"noise_code{code}_{kind}.txt" for kind in NOISE_KINDS):
            raise DataError(f"{folder}: code {code} has records {', '.join(path.name for path in records[code])}, expected {', '.join(NOISE_KINDS)}")

        # ENC FROM THE SPECTRUM AND THE 1 FC PULSE
        spectrum = read_table(folder / f"noise_code{code}_spectrum.txt", "frequency", 2)
        path = folder / f"noise_code{code}_pulse.txt"
        time, shaper, current = _transient(path)
        with _about(f"{spectrum.path} and {path}"):
            enc = measure.enc_electrons(spectrum.column(0), spectrum.column(1), time, shaper, current)

        # SHARE OF THE TRIM DAC
        record = noise.read_devices(folder / f"noise_code{code}_devices.txt")
        trim = noise.block_shares(record)[noise.TRIM_DAC]
        figures += [
            ("enc_e", enc),
            ("trim_noise_pct", trim),
            (f"enc_e_code{code}", enc),
            (f"trim_noise_pct_code{code}", trim),
        ]
    return figures


def loop_figures(folder):
    figures = []
    for loop in ("csa", "shaper"):
        path = folder / f"loop_{loop}.txt"
        table = read_columns(path, LOOP_COLUMNS)
        responses = [table.column(index) + 1j * table.column(index + 1) for index in range(1, len(LOOP_COLUMNS), 2)]
        with _about(path):
            margin = measure.phase_margin(table.column(0), measure.tian_loop_gain(*responses))
        figures += [
            (f"{loop}_pm_deg", margin.margin_deg),
            (f"{loop}_crossover_hz", margin.crossover_hz),
            (f"{loop}_loop_gain_lf", margin.low_frequency_gain),
        ]
    return figures


def repeat_figures(folder):
    path = folder / "repeat.txt"
    time, shaper, current = _transient(path)
    with _about(path):
        ratio = measure.second_peak_pct(time, shaper, current)
    return [("second_peak_pct", ratio)]


def startup_figures(folder):
    reference_path = folder / "startup_reference.txt"
    record_path = folder / "startup_record.txt"
    reference = _transient(reference_path)
    record = _transient(record_path)
    with _about(f"{reference_path} and {record_path}"):
        figures = measure.startup(*reference, *record)
    return [
        ("settle_us", figures.settle_us),
        ("reference_baseline_v", figures.reference_baseline_v),
        ("reference_peak_mv", figures.reference_peak_mv),
    ]


def dac_figures(folder):
    path = folder / "dac.txt"
    codes, baselines = read_codes(path)
    with _about(path):
        figures = measure.dac(codes, baselines)
    return [
        ("span_down_mv", figures.span_down_mv),
        ("span_up_mv", figures.span_up_mv),
        ("step_min_lsb", figures.step_min_lsb),
    ]


BENCHES = {
    "pulse": pulse_figures,
    "linearity": linearity_figures,
    "noise": noise_figures,
    "loop": loop_figures,
    "repeat": repeat_figures,
    "startup": startup_figures,
    "dac": dac_figures,
}

# TRIM CODES AND CHARGES OF THE DECKS
CODES = (0, 32, 63)
CHARGES_FC = (0.5, 1, 2, 5, 10, 20, 35, 50, 65, 80)
LINEARITY_RECORD = re.compile(r"^linearity_code(\d+)_([0-9.]+)\.txt$")
NOISE_RECORD = re.compile(r"^noise_code(\d+)_(\w+)\.txt$")
NOISE_KINDS = ("spectrum", "pulse", "devices")

LOOP_COLUMNS = (
    "frequency",
    "voltage_run_voltage_real",
    "voltage_run_voltage_imag",
    "voltage_run_current_real",
    "voltage_run_current_imag",
    "current_run_voltage_real",
    "current_run_voltage_imag",
    "current_run_current_real",
    "current_run_current_imag",
)


@contextmanager
def _about(source):
    try:
        yield
    except MeasurementError as error:
        raise MeasurementError(f"{source}: {error}") from None


def _code_records(folder, prefix, pattern):
    records = {}
    for path in sorted(folder.glob(f"{prefix}_*.txt")):
        match = pattern.match(path.name)
        if not match:
            raise DataError(f"{path}: not a record name of the deck")
        records.setdefault(int(match.group(1)), []).append(path)
    missing = [str(code) for code in CODES if code not in records]
    if missing:
        raise DataError(f"{folder}: no {prefix} record at code {', '.join(missing)}")
    unexpected = [str(code) for code in sorted(records) if code not in CODES]
    if unexpected:
        raise DataError(f"{folder}: {prefix} records at code {', '.join(unexpected)}, which the deck does not give")
    return records


def _pulse_record(folder, charge, with_return):
    path = folder / f"pulse_{charge}fc.txt"
    time, shaper, current = _transient(path)
    with _about(path):
        found = measure.charge_fc(time, current)
        if _charge_name(found) != _charge_name(charge):
            raise DataError(f"{path}: the record carries {found:.3g} fC, expected {charge} fC")
        return measure.pulse(time, shaper, current, with_return=with_return)


def _charge_name(charge):
    tenths = round(charge * 10)
    if tenths % 10:
        return f"{tenths // 10}p{tenths % 10}"
    return f"{tenths // 10:02d}"


def _transient(path):
    table = read_table(path, "time", 3)
    return table.column(0), table.column(1), table.column(2)


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m cedra.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = arguments[0]
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"cedra.post {bench}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    try:
        figures = BENCHES[bench](Path(folder))
    except (DataError, MeasurementError) as error:
        print(f"cedra.post {bench}: {error}", file=sys.stderr)
        return 1

    # Nothing is printed unless every figure is a number
    for name, value in figures:
        if value is None or not math.isfinite(value):
            print(f"cedra.post {bench}: {name} is {value}", file=sys.stderr)
            return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
