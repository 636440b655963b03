# ==============================================================================
# rawfile.py    Reading ngspice raw files through spicelib
# ==============================================================================
import numpy as np
from spicelib import RawRead


class RawFileError(Exception):
    pass


def read(path, names):
    """Return time and the named traces of a raw file as float arrays."""
    try:
        raw = RawRead(str(path), verbose=False)
    except Exception as error:
        raise RawFileError(f"{path}: unreadable raw file ({error})") from error

    available = {name.lower(): name for name in raw.get_trace_names()}
    traces = {}
    for name in ["time"] + list(names):
        if name.lower() not in available:
            raise RawFileError(f"{path}: no trace {name}")
        try:
            wave = np.asarray(raw.get_trace(available[name.lower()]).get_wave(), dtype=complex)
        except Exception as error:
            raise RawFileError(f"{path}: trace {name} cannot be read ({error})") from error
        wave = np.real(wave)
        traces[name] = np.abs(wave) if name == "time" else wave

    # ngspice marks some time points with a negative sign
    time = traces["time"]
    if time.size < 2 or not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise RawFileError(f"{path}: time axis is empty, not finite or not monotonic")
    for name, wave in traces.items():
        if wave.shape != time.shape or not np.all(np.isfinite(wave)):
            raise RawFileError(f"{path}: trace {name} is garbled")
    return traces
