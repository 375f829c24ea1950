import dataclasses
import math
import tomllib

from . import paths

SPECIFICATION = paths.ROOT / "spec" / "operating_points.toml"


class SpecificationError(ValueError):
    pass


@dataclasses.dataclass(frozen=True, order=True)
class Point:
    temp: float
    vdd: float

    def __str__(self):
        return f"{self.vdd:.3f} V {self.temp:g} C"


@dataclasses.dataclass(frozen=True)
class OperatingPoints:
    training_temperatures: tuple
    held_out_temperatures: tuple
    training_supplies: tuple
    held_out_supplies: tuple

    @property
    def training(self):
        return sorted(Point(temp, vdd) for temp in self.training_temperatures for vdd in self.training_supplies)

    @property
    def held_out(self):
        """Every held-out supply at all temperatures, and every training supply at the held-out temperatures."""
        temperatures = sorted(self.training_temperatures + self.held_out_temperatures)
        found = {Point(temp, vdd) for temp in temperatures for vdd in self.held_out_supplies}
        found |= {Point(temp, vdd) for temp in self.held_out_temperatures for vdd in self.training_supplies}
        return sorted(found)

    @property
    def between(self):
        """The supply midway between each two neighbours of the training and held-out supplies, at the coldest and the
        hottest training temperature. Like the held-out points they never enter a fit."""
        supplies = sorted(self.training_supplies + self.held_out_supplies)
        ends = (min(self.training_temperatures), max(self.training_temperatures))
        return sorted(Point(temp, round((low + high) / 2, 6)) for temp in ends for low, high in zip(supplies, supplies[1:]))

    @property
    def top_supply(self):
        return max(self.training_supplies)


def _numbers(table, key, where):
    values = table.get(key)
    if not isinstance(values, list) or not values:
        raise SpecificationError(f"{where}: {key} must be a list of numbers")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SpecificationError(f"{where}: {key} holds {value!r}, which is not a number")
    if len(set(values)) != len(values):
        raise SpecificationError(f"{where}: {key} repeats a value")
    return tuple(float(value) for value in values)


def load(kit, path=SPECIFICATION, flavour=None):
    """The operating points of a kit, with a flavour's own supplies where the file gives them, as it does for the hv
    devices. Temperatures are every flavour's."""
    try:
        with open(path, "rb") as stream:
            table = tomllib.load(stream)
    except FileNotFoundError:
        raise SpecificationError(f"{path}: the operating points file is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise SpecificationError(f"{path}: {error}") from None
    temperatures = table.get("temperatures")
    if not isinstance(temperatures, dict):
        raise SpecificationError(f"{path}: no [temperatures] table")
    entry = table.get("kit", {}).get(kit)
    if not isinstance(entry, dict):
        raise SpecificationError(f"{path}: no [kit.{kit}] table")
    where = f"[kit.{kit}]"
    own = entry.get("flavour", {})
    if not isinstance(own, dict) or not all(isinstance(table, dict) for table in own.values()):
        raise SpecificationError(f"{path}: [kit.{kit}.flavour] must hold one table a flavour")
    if flavour in own:
        entry, where = own[flavour], f"[kit.{kit}.flavour.{flavour}]"
    found = OperatingPoints(
        _numbers(temperatures, "training", f"{path} [temperatures]"),
        _numbers(temperatures, "held_out", f"{path} [temperatures]"),
        _numbers(entry, "training_supplies", f"{path} {where}"),
        _numbers(entry, "held_out_supplies", f"{path} {where}"),
    )
    if set(found.training_temperatures) & set(found.held_out_temperatures):
        raise SpecificationError(f"{path}: a temperature is both training and held out")
    if set(found.training_supplies) & set(found.held_out_supplies):
        raise SpecificationError(f"{path}: {where} has a supply that is both training and held out")
    if min(found.training_supplies + found.held_out_supplies) <= 0:
        raise SpecificationError(f"{path}: {where} has a supply of zero or less")
    return found
