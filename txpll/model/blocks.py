# Block data for the loop model
import json
import math
from dataclasses import asdict, dataclass, field

from txpll import calibration


@dataclass
class BlockData:
    """What the block benches measured at one corner, in SI units.

    bands maps each band code to (control voltages, frequencies) over the pump
    window. icp_up and icp_down hold the pump's output current for codes 1..127
    (index 0 is code 1) at v(ctrl) 0.80 V. The filter values are fitted to its
    AC impedance, and c3 excludes the ring's control input (cin). The ring's
    free-running phase noise is l_ring(f) = 10 log10(white / f^2 + flicker / f^3)
    dBc/Hz at offset f, from its impulse sensitivity and .noise. The pump's
    output noise is pump_white (1 + pump_corner / f) A^2/Hz while it conducts.

    supply holds one entry for each band and v(ctrl) at which the jitter cases
    lock: the bias and regulator's noise density on vreg (V^2/Hz at frequency,
    in Hz) with the ring as load, and the ring's supply gain in Hz/V. charge
    holds the detector and pump's net charge per reference cycle (C) at each
    phase error (s, divider minus reference), with the pump code and v(ctrl) it
    was measured at.
    """

    corner: str
    vdd: float
    temp: float
    bands: dict
    cin: float
    icp_up: list
    icp_down: list
    r1: float
    c1: float
    c2: float
    r3: float
    c3: float
    pfd_delay: float
    reset_pulse: float
    ring_white: float
    ring_flicker: float
    pump_white: float
    pump_corner: float
    supply: list = field(default_factory=list)
    charge: dict = field(default_factory=dict)
    notes: dict = field(default_factory=dict)

    def __post_init__(self):
        self.bands = {int(band): (list(map(float, points[0])), list(map(float, points[1])))
                      for band, points in self.bands.items()}
        if sorted(self.bands) != list(range(8)):
            raise ValueError("band table holds bands %s, need 0..7" % sorted(self.bands))
        codes = calibration.CODE_RANGE[1]
        for name in ("icp_up", "icp_down"):
            if len(getattr(self, name)) != codes:
                raise ValueError("%s holds %d codes, need %d" % (name, len(getattr(self, name)), codes))
        for name in ("vdd", "cin", "r1", "c1", "c2", "r3", "c3", "pfd_delay", "reset_pulse",
                     "ring_white", "ring_flicker", "pump_white", "pump_corner"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
                raise ValueError("%s = %r is not a finite non-negative number" % (name, value))
        for entry in self.supply:
            check_supply(entry)
        if self.charge:
            check_charge(self.charge)

    def save(self, path):
        with open(path, "w") as handle:
            json.dump(asdict(self), handle, indent=1)

    @classmethod
    def load(cls, path):
        with open(path) as handle:
            return cls(**json.load(handle))


def positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ValueError("%s = %r is not a finite positive number" % (name, value))


def check_supply(entry):
    """Refuse a supply entry with a missing key, a band outside 0..7 or a garbled density."""
    missing = {"band", "control", "gain", "frequency", "density"} - set(entry)
    if missing:
        raise ValueError("supply entry lacks %s" % ", ".join(sorted(missing)))
    if isinstance(entry["band"], bool) or entry["band"] not in range(8):
        raise ValueError("supply entry band %r is not 0..7" % (entry["band"],))
    positive("supply control", entry["control"])
    positive("supply gain", entry["gain"])
    frequency, density = entry["frequency"], entry["density"]
    if len(frequency) != len(density) or len(frequency) < 2:
        raise ValueError("supply density holds %d values for %d frequencies" % (len(density), len(frequency)))
    for value in list(frequency) + list(density):
        positive("supply density point", value)
    if any(later <= earlier for earlier, later in zip(frequency, frequency[1:])):
        raise ValueError("supply density frequencies do not rise")


def check_charge(charge):
    """Refuse a charge curve with a missing key or unequal lists."""
    missing = {"errors", "charges", "code", "control"} - set(charge)
    if missing:
        raise ValueError("charge curve lacks %s" % ", ".join(sorted(missing)))
    if len(charge["errors"]) != len(charge["charges"]):
        raise ValueError("charge curve holds %d charges for %d errors"
                         % (len(charge["charges"]), len(charge["errors"])))
    positive("charge control", charge["control"])
