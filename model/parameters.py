"""What the model takes in: the capacitors of the netlist and the figures of the block benches."""

from dataclasses import dataclass


class ModelError(Exception):
    """An input that is missing or garbled, or a level the model cannot reach."""


@dataclass(frozen=True)
class Capacitors:
    """Capacitors of sc_net and ota at one corner, in farads.

    Cs, CF and Cser each hold their MIM units and the wiring in parallel with them.
    cp_inn is what inn sees to vss and the OTA's quiet nodes, and cp_out is the wiring
    of out to vss; neither holds the OTA's gate or the switches' junctions.
    """

    cs: float
    cf: float
    cser: float
    cp_inn: float
    cp_out: float
    c_adc: float
    unit: float


@dataclass(frozen=True)
class Ota:
    """The OTA from its open-loop bench: DC gain at output levels, input device, input noise."""

    levels: tuple          # output levels (V), rising
    gains_db: tuple        # open-loop DC gain at each level (dB)
    gm: float              # input device transconductance (S)
    white_density: float   # input-referred white noise (V/sqrt(Hz))
    flicker_corner: float  # where the 1/f noise meets the white floor (Hz)


@dataclass(frozen=True)
class Switches:
    """Charges that the sampling switches leave, and the capacitance that ph_out hangs on out."""

    reset_charge: float        # onto inn when ph_rst opens at the HCG reset sample (C)
    release_charge: float      # onto out when ph_out opens at the LCG clamp release (C)
    out_levels: tuple          # levels of out (V), rising
    out_capacitance: tuple     # at out with ph_out open and no ADC capacitor (F), Cser included


@dataclass(frozen=True)
class Column:
    """The column's own noise at col: the sink through the follower, double sampled."""

    sink_noise: float  # V rms at col


@dataclass(frozen=True)
class Conditions:
    """Supply, temperature and the clamp level of the corner."""

    vdd: float
    temp: float            # degrees C
    vclamp: float          # V, from the bench
    interval: float = 2e-6  # reset sample to signal sample (s)
