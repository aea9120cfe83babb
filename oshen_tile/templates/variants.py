import json
from dataclasses import asdict, dataclass
from pathlib import Path

GRID_NM = 5
CONTACTED_FINGER_NM = 300  # below this the kit's PCells draw a dogbone, and contacts only on a 10 nm step
DEVICES = {"nmos": "nmos", "pmos": "pmos"}
TAPS = {"ptap1": "ptap1", "ntap1": "ntap1"}


class VariantError(ValueError):
    pass


@dataclass(frozen=True)
class Variant:
    pcell: str
    w_nm: int
    l_nm: int
    ng: int = 1

    @property
    def name(self):
        if self.pcell in TAPS:
            return f"{self.pcell}_w{self.w_nm}_l{self.l_nm}"
        return f"{self.pcell}_w{self.w_nm}_l{self.l_nm}_ng{self.ng}"

    def params(self):
        params = {"w": f"{self.w_nm / 1000:g}u", "l": f"{self.l_nm / 1000:g}u"}
        if self.pcell in DEVICES:
            params["ng"] = self.ng
        return params


def nanometres(value_um, what):
    if not isinstance(value_um, (int, float)) or isinstance(value_um, bool):
        raise VariantError(f"{what} must be a number of um, not {value_um!r}")
    value = round(value_um * 1000, 6)
    if abs(value - round(value)) > 1e-6 or round(value) % GRID_NM:
        raise VariantError(f"{what} = {value_um} um is off the {GRID_NM} nm grid")
    return int(round(value))


def check(variant, rules):
    """Refuse a size that the kit's PCells would draw broken or out of its limits."""
    if variant.pcell in DEVICES:
        least_w = round(rules[f"{variant.pcell}_minW"] * 1000)
        least_l = round(rules[f"{variant.pcell}_minL"] * 1000)
        most_w = round(rules[f"{variant.pcell}_maxW"] * 1000)
        most_l = round(rules[f"{variant.pcell}_maxL"] * 1000)
        if variant.ng < 1 or variant.ng != int(variant.ng):
            raise VariantError(f"{variant.name}: ng must be a whole number of 1 or more")
        finger = variant.w_nm / variant.ng
        if finger < least_w:
            raise VariantError(f"{variant.name}: finger width {finger / 1000:g} um is under the kit's minimum {least_w / 1000:g} um")
        if variant.l_nm < least_l:
            raise VariantError(f"{variant.name}: length {variant.l_nm / 1000:g} um is under the kit's minimum {least_l / 1000:g} um")
        if finger > most_w:
            raise VariantError(f"{variant.name}: finger width {finger / 1000:g} um is over the kit's maximum {most_w / 1000:g} um")
        if variant.l_nm > most_l:
            raise VariantError(f"{variant.name}: length {variant.l_nm / 1000:g} um is over the kit's maximum {most_l / 1000:g} um")
        if finger < CONTACTED_FINGER_NM and finger % 10:
            raise VariantError(f"{variant.name}: a finger of {finger / 1000:g} um, under 0.3 um, must be a multiple of 10 nm, "
                               "or the PCell draws it without contacts")
    elif variant.pcell in TAPS:
        least = round(rules[f"{variant.pcell}_minLW"] * 1000)
        if min(variant.w_nm, variant.l_nm) < 150:
            raise VariantError(f"{variant.name}: a tap narrower than the active minimum of 0.15 um")
        if variant.pcell == "ntap1" and max(variant.w_nm, variant.l_nm) < least:
            raise VariantError(f"{variant.name}: an n-well tap needs one side of {least / 1000:g} um at least")
    else:
        raise VariantError(f"no template can be cut from the PCell {variant.pcell!r}")
    return variant


def device(pcell, w_um, l_um, ng=1):
    return Variant(pcell, nanometres(w_um, f"{pcell} width"), nanometres(l_um, f"{pcell} length"), ng)


def write(variants, path, rules):
    table = {}
    for variant in variants:
        check(variant, rules)
        table[variant.name] = asdict(variant) | {"params": variant.params()}
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(table, indent=1, sort_keys=True) + "\n")

