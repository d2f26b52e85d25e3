"""ekx: ermkick's extractor of start-up time, amplitude, frequency, energy and power.

Reads ngspice raw files (binary or ascii) through spicelib and turns them into the figures of
the specification's "Definitions". Every failure to give a figure raises EkxError; the CLI
(``python -m ekx``) prints its message and exits non-zero, printing no figure.

API
    read_raw(path, names) -> Record              ekx.raw
    envelope(t, v, freq=None) -> Envelope        ekx.envelope
    estimate_frequency(t, v) -> float            ekx.envelope
    steady(env, n=1000, drift=0.01) -> Steady    ekx.measures
    edge_time(t, v, edge='fall', after=None, level=None, what='node') -> float
    startup(env, steady_vpp, steady_freq, t_wake, t_release, level=0.9,
            record_cycles=2000) -> Startup
    supply_energy(t, vdd, i_supply, t_from, t_to, sign=-1.0) -> float   (J)
    mean_power(t, vdd, i_supply, t_from, t_to, sign=-1.0) -> float      (W)
"""

from .envelope import Envelope, envelope, estimate_frequency
from .errors import EkxError
from .measures import (RECORD_CYCLES, STARTUP_LEVEL, STEADY_CYCLES, STEADY_DRIFT, Startup,
                       Steady, edge_time, mean_power, startup, steady, supply_energy)
from .raw import Record, read_raw

__all__ = [
    "EkxError", "Envelope", "Record", "Startup", "Steady",
    "envelope", "estimate_frequency", "read_raw", "steady", "edge_time", "startup",
    "supply_energy", "mean_power",
    "STEADY_CYCLES", "STEADY_DRIFT", "STARTUP_LEVEL", "RECORD_CYCLES",
]
