import math
from dataclasses import dataclass

from frast import FrastError


@dataclass(frozen=True)
class BinaryTrim:
    """A binary-weighted current trim: a base of base_units unit currents plus code units.

    The design centre lies half-way between the two middle codes, so the range is the same
    on both sides. Steps and ranges are relative to the current at the design centre.
    """
    bits: int
    base_units: int

    @property
    def codes(self):
        return 2 ** self.bits

    @property
    def centre_code(self):
        return (self.codes - 1) / 2

    @property
    def step(self):
        return 1.0 / (self.base_units + self.centre_code)

    @property
    def range(self):
        return self.centre_code * self.step

    def multiplier(self, code):
        if not 0 <= code < self.codes:
            raise FrastError(f"code {code} lies outside the {self.bits}-bit trim")
        return (self.base_units + code) / (self.base_units + self.centre_code)


@dataclass(frozen=True)
class Need:
    """A correction that the trim must make: the multiplier needed, less one."""
    name: str
    correction: float


def correction_for_shift(shift):
    """The multiplier, less one, that brings a current shifted by `shift` back to its design value."""
    if shift <= -1.0:
        raise FrastError(f"a shift of {shift:.1%} leaves no current to trim")
    return 1.0 / (1.0 + shift) - 1.0


def size_trim(need, bits):
    """The trim with the finest step whose range covers `need` on both sides of the centre."""
    if not need > 0:
        raise FrastError(f"the trim need must be above zero, not {need}")
    centre = (2 ** bits - 1) / 2
    base = math.floor(centre / need - centre + 1e-9)
    if base < 0:
        raise FrastError(f"no {bits}-bit trim reaches a range of {need:.1%}; the widest, "
                         "with no base current, reaches 100 %")
    return BinaryTrim(bits, base)


@dataclass(frozen=True)
class TrimCoverage:
    """One need held against the range on its side of the centre."""
    need: Need
    available: float
    step: float

    @property
    def margin_steps(self):
        """Steps of range left beyond the need; negative where the need is not met."""
        return (self.available - abs(self.need.correction)) / self.step

    @property
    def met(self):
        return abs(self.need.correction) <= self.available


def cover(trim, needs):
    """Each need against the range on its side; a need beyond the range is reported, never clipped."""
    return [TrimCoverage(need, trim.range, trim.step) for need in needs]


def largest(needs):
    """The need with the largest correction in size; the first of equal ones."""
    if not needs:
        raise FrastError("no trim need was given")
    return max(needs, key=lambda need: abs(need.correction))
