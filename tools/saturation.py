import math
from collections import namedtuple

import numpy as np

import spectrum

Device = namedtuple("Device", "name drain gate source kind")

GROUND = "0"


def threshold_curves(readings):
    """Threshold against source-bulk voltage for each device class, checked and sorted.

    readings maps a class to (source_volts, threshold_volts) pairs from the probe devices of that class.
    """
    curves = {}
    for kind, pairs in readings.items():
        points = sorted((float(source), float(threshold)) for source, threshold in pairs)
        if len(points) < 2:
            raise spectrum.DataError(f"class {kind} has fewer than two threshold probes")
        sources = np.array([point[0] for point in points])
        thresholds = np.array([point[1] for point in points])
        if not (np.all(np.isfinite(sources)) and np.all(np.isfinite(thresholds))):
            raise spectrum.DataError(f"class {kind} has a threshold probe that is not finite")
        if np.any(np.diff(sources) <= 0):
            raise spectrum.DataError(f"class {kind} has two threshold probes at one source voltage")
        if np.any(thresholds <= 0) or np.any(thresholds >= 1.5):
            raise spectrum.DataError(f"class {kind} has a threshold outside 0 to 1.5 V, so a probe is not working")
        curves[kind] = (sources, thresholds)
    return curves


def probe_readings(table, probes):
    """Threshold readings of each class from its probe columns.

    probes maps a class to (gate, source) column pairs of its diode probes, each held at the
    constant-current criterion with its source at a fixed voltage above the bulk.
    """
    readings = {}
    for kind, pairs in probes.items():
        readings[kind] = []
        for gate, source in pairs:
            source_volts = spectrum.one_period(table, source)
            threshold = spectrum.one_period(table, gate) - source_volts
            if np.ptp(threshold) > 1e-3:
                raise spectrum.DataError(f"probe {gate} of class {kind} is not settled")
            readings[kind].append((float(np.mean(source_volts)), float(np.mean(threshold))))
    return readings


def threshold_at(curve, source_volts, kind="device"):
    """Threshold at each source voltage, interpolated linearly between probes; no extrapolation."""
    sources, thresholds = curve
    source_volts = np.asarray(source_volts, dtype=float)
    slack = 0.01
    if np.any(source_volts < sources[0] - slack) or np.any(source_volts > sources[-1] + slack):
        raise spectrum.DataError(f"a {kind} source leaves the probed range {sources[0]:g} to {sources[-1]:g} V")
    return np.interp(source_volts, sources, thresholds)


def node(table, name, length):
    if name == GROUND:
        return np.zeros(length)
    return spectrum.one_period(table, name)


def margins(table, devices, readings):
    """Smallest Vds - (Vgs - Vth) of each device over the last baseband period, in volts.

    Vth is taken at the device's instantaneous source voltage with the bulk at ground, so the margin is
    Vd - Vg + Vth. Vgs - Vth overstates the saturation voltage of a velocity-saturated device, so the
    margin errs low.
    """
    curves = threshold_curves(readings)
    length = spectrum.POINTS
    result = {}
    for device in devices:
        if device.kind not in curves:
            raise spectrum.DataError(f"no threshold probes for class {device.kind} of {device.name}")
        drain = node(table, device.drain, length)
        gate = node(table, device.gate, length)
        source = node(table, device.source, length)
        threshold = threshold_at(curves[device.kind], source, device.kind)
        result[device.name] = float(np.min(drain - gate + threshold))
    return result


def smallest_margin(table, devices, readings):
    """The device with the smallest saturation margin, and that margin in volts."""
    if not devices:
        raise spectrum.DataError("no devices to check")
    found = margins(table, devices, readings)
    name = min(found, key=found.get)
    if not math.isfinite(found[name]):
        raise spectrum.DataError(f"the margin of {name} is not finite")
    return name, found[name]
