"""Error model of apace-quad"""
import json
from pathlib import Path

from .law import (MIDSCALE, ModelError, NOMINAL, Heating, Offsets, Params, Sinks, base_shifts, gain, offset, output,
                  response, small_signal_gain, spectrum, thd_dbc, waveform)
from .mismatch import Layout, draw, offset_sigma


def load(path):
    """Parameters that the model bench wrote (model_params.json in its run folder)."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    try:
        return Params.from_dict(json.loads(path.read_text()))
    except (ValueError, KeyError, TypeError) as error:
        raise ModelError(f"{path} is not a parameter file: {error}") from None


def at_temperature(params, temp_c):
    """The same fit at another temperature; only VT moves, every fitted figure stays at its corner."""
    from dataclasses import replace

    return replace(params, temp_c=temp_c)
