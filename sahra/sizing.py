# =====================================================================
#  sizing.py -- sizing sheet of every block from gm/ID tables
# =====================================================================

import argparse
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

from sahra.gmid import TABLE_DIR, VDS, Table

ROOT   = Path(__file__).resolve().parent.parent
SPICE  = ROOT / "spice"
LIMITS = ROOT / "signoff" / "sahra.limits.toml"
KIT    = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
LEAST  = 0.42
SLACK  = 1e-6


class NetlistError(ValueError):
    pass


def corners():
    return {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}


# ---------------------------------------------------------------------
#  Netlist reader
# ---------------------------------------------------------------------

@dataclass
class Device:
    place:    str
    block:    str
    name:     str
    model:    str
    w:        float
    l:        float
    nf:       int
    m:        int
    rounding: tuple | None

    @property
    def kind(self):
        return "mos" if "fet" in self.model else "res" if "res" in self.model else "cap"


ROUNDING = re.compile(r"\b(?:width|length)s? to (\d+(?:\.\d+)?) ?(um|%)")
RULE     = re.compile(r"^\*\s*-{10,}")


def rounding_in(text):
    found = ROUNDING.search(text)
    return (float(found.group(1)), found.group(2)) if found else None


def logical_lines(path):
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        if raw.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:])
        else:
            lines.append((number, raw))
    return lines


def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    devices, block = [], None
    file_rounding, section_rounding, in_section = None, None, False
    for number, line in logical_lines(path):
        place = f"{path.name}:{number}"
        text = line.strip()
        if RULE.match(text):
            in_section, section_rounding = True, None
            continue
        if text.startswith("*"):
            label = rounding_in(text)
            if label and in_section:
                section_rounding = label
            elif label:
                file_rounding = label
            continue
        body, _, comment = text.partition("$")
        tokens = body.split()
        if not tokens:
            continue
        if tokens[0].lower() == ".subckt":
            block = tokens[1].lower()
            continue
        if tokens[0].lower() == ".ends":
            block = None
            continue
        models = [token for token in tokens[1:] if token.lower().startswith("sky130_fd_pr__")]
        if tokens[0][0] not in "xX" or not models:
            continue
        devices.append(parse_device(place, block, tokens, models[0], text,
                                    rounding_in(comment) or section_rounding or file_rounding))
    return devices


def parse_device(place, block, tokens, model, text, rounding):
    values = {}
    for token in tokens[tokens.index(model) + 1:]:
        key, equals, value = token.partition("=")
        if not equals:
            raise NetlistError(f"{place}: '{token}' is not key=value in '{text}'")
        try:
            values[key.lower()] = float(value)
        except ValueError:
            raise NetlistError(f"{place}: cannot read {key} in '{text}'")
    for key in ("w", "l"):
        if key not in values or values[key] <= 0:
            raise NetlistError(f"{place}: no positive {key} in '{text}'")
    if block is None:
        raise NetlistError(f"{place}: device outside a subcircuit in '{text}'")
    return Device(place, block, tokens[0], model.lower().removeprefix("sky130_fd_pr__"),
                  values["w"], values["l"], int(values.get("nf", 1)), int(values.get("m", 1)), rounding)


def read_netlists(folder=SPICE):
    files = sorted(Path(folder).glob("*.sp"))
    if not files:
        raise NetlistError(f"{folder}: no netlists")
    return [device for path in files for device in read_netlist(path)]


# ---------------------------------------------------------------------
#  Targets
# ---------------------------------------------------------------------

def current_text(amps):
    return f"{amps * 1e6:.3g} uA"


@dataclass
class GmId:
    gm_id:   float
    current: float
    vds:     float | None
    vsb:     float = 0.0

    def text(self):
        drain = "diode" if self.vds is None else f"VDS {self.vds:g}"
        return f"gm/ID {self.gm_id:g} at {current_text(self.current)}, {drain}, VSB {self.vsb:g}"


@dataclass
class Drop:
    current: float
    drop:    float
    diode:   str

    def text(self):
        return f"{self.drop:g} V at {current_text(self.current)} under {self.diode}"


@dataclass
class Ron:
    ohms:    float
    levels:  tuple
    body:    str
    partner: str

    def text(self):
        return f"unit {self.ohms / 1e3:g} kOhm most, {min(self.levels):g} to {max(self.levels):g} V"


@dataclass
class Poly:
    ohms:  float
    width: float

    def text(self):
        return f"{self.ohms / 1e3:.3g} kOhm, w {self.width:g}"


@dataclass
class Least:
    reason: str
    at:     tuple | None = None

    def text(self):
        return "least width"


@dataclass
class Copy:
    of:       str
    fraction: Fraction
    reason:   str
    vds:      float | None = None
    vsb:      float | None = None

    def text(self):
        return f"copy of {self.of}" if self.fraction == 1 else f"{self.fraction} of {self.of}"


@dataclass
class Ratio:
    of:     str
    ratio:  float
    reason: str = "for even edges"
    stack:  int = 1

    def text(self):
        return f"{self.ratio:.3g} times {self.of}"


@dataclass
class Set:
    width:  float
    reason: str
    at:     tuple | None = None

    def text(self):
        return f"set at {self.width:g}"


@dataclass
class Row:
    name:   str
    model:  str
    l:      float | None
    target: object
    corner: str = "tt"
    m:      int = 1
    finger: float | None = None


@dataclass
class Block:
    name:  str
    about: str
    rows:  list
    notes: list = field(default_factory=list)
    units: list = field(default_factory=list)


# ---------------------------------------------------------------------
#  Blocks
# ---------------------------------------------------------------------
# gm/ID rows take their current, VDS and VSB from an operating point of
# sahra_bias with sahra_ota at ss_hot, inputs and outputs at 0.9 V, and
# the triode rows their current from the same at ss_cold. A row with a
# finger reads the single finger that is drawn, or the nearest one swept,
# because the kit's bins move the threshold with width. The grid column
# gives the width that the 5 um grid alone would call for.

N, P, NL, PL = "nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt"
OTA_CASCODE, OTA_SOURCE, OTA_SINK = "sahra_ota.xcasp", "sahra_ota.xsrcp", "sahra_ota.xsnkp"
OTA_TAIL = "sahra_ota.xtail"
HALF, THIRTEENTH = Fraction(1, 26), Fraction(1, 13)

BIAS = Block("sahra_bias", "bias mirrors, cascode biases and CM replica", [
    #   device    model  l     target                                                                corner     m  finger
    Row("xref",   N,     2.0,  GmId(11.7, 10e-6, None),                                              "ss_hot",  2, 4.0),
    Row("xbpn",   N,     2.0,  Copy("xref", 1, "10 uA into the PMOS reference"),                     "ss_hot",  2),
    Row("xcpn",   N,     2.0,  Copy("xref", Fraction(1, 2), "5 uA"),                                 "ss_hot"),
    Row("xbppc",  P,     0.5,  Copy(OTA_CASCODE, THIRTEENTH, "1/13 of the cascode"),                 "ss_hot"),
    Row("xbpp",   P,     2.0,  Copy(OTA_SOURCE, Fraction(2, 55), "2/55 of the source"),              "ss_hot"),
    Row("xcpd",   P,     0.5,  Copy(OTA_CASCODE, HALF, "1/26 of the cascode"),                       "ss_hot",  1, 4.5),
    Row("xcpt",   P,     2.0,  Drop(4.7e-6, 0.26, "xcpd"),                                           "ss_cold", 1, 1.5),
    Row("xcnp",   P,     2.0,  Copy(OTA_SOURCE, Fraction(1, 55), "1/55 of the source"),              "ss_hot"),
    Row("xcnpc",  P,     0.5,  Copy(OTA_CASCODE, HALF, "1/26 of the cascode"),                       "ss_hot"),
    Row("xcnd",   N,     0.75, Copy("sahra_ota.xcanp", HALF, "1/26 of the cascode"),                 "ss_hot",  1, 1.05),
    Row("xcnt",   N,     2.2,  Drop(4.85e-6, 0.23, "xcnd"),                                          "ss_cold", 1, 0.52),
    Row("xbnp",   P,     2.0,  Copy(OTA_SOURCE, Fraction(1, 55), "1/55 of the source"),              "ss_hot"),
    Row("xbnpc",  P,     0.5,  Copy(OTA_CASCODE, HALF, "1/26 of the cascode"),                       "ss_hot"),
    Row("xbnc",   N,     0.75, Copy("sahra_ota.xcanp", HALF, "1/26 of the cascode"),                 "ss_hot"),
    Row("xbn",    N,     1.0,  Copy(OTA_TAIL, Fraction(1, 56), "one tail finger"),                    "ss_hot"),
    Row("xrsrc",  P,     2.0,  Copy(OTA_SOURCE, THIRTEENTH, "replica of one half"),                  "ss_hot"),
    Row("xrin",   NL,    0.5,  GmId(19.9, 10.4e-6, 1.19, 0.19),                                      "ss_hot",  1, 8.5),
    Row("xrtail", N,     1.0,  Copy("sahra_ota.xtail", HALF, "replica of one half"),                 "ss_hot",  2),
    Row("xrcp",   P,     0.5,  Copy(OTA_CASCODE, THIRTEENTH, "replica of one half"),                 "ss_hot"),
    Row("xrcn",   N,     0.75, Copy("sahra_ota.xcanp", THIRTEENTH, "replica of one half"),           "ss_hot"),
    Row("xrsnk",  N,     1.0,  Copy(OTA_SINK, Fraction(113, 1300), "1/13, 13% wider"),                  "ss_hot"),
], notes=["xref carries ibias in two copies. xrin carries 1/13 of one input's 135 uA.",
          "xrin runs below threshold, where 0.1 of gm/ID moves its width by 7%, so it is drawn to 10%.",
          "xcpt and xcnt set the drop across the sources and sinks at ss_cold, where headroom is least, with",
          "the currents that xcpn and xcnp give there. 0.01 V of drop moves their width by 5%, so they are",
          "drawn to 10%.",
          "xrsnk is 13% wider than 1/13 of xsnkp, which centres the output common mode. The replica's source",
          "is drawn in 7.2 um fingers against the OTA's 34 um, and the narrower fingers carry about 5% more",
          "per um, so an exact copy of the sink leaves the output common mode low."])

OTA = Block("sahra_ota", "folded-cascode OTA with lvt input pair", [
    #   device    model  l     target                                                                corner     m  finger
    Row("xinp",   NL,    0.5,  GmId(11.1, 135e-6, 1.16, 0.22),                                       "ss_hot",  1, 11.1),
    Row("xinm",   NL,    0.5,  Copy("xinp", 1, "twin"),                                              "ss_hot"),
    Row("xtail",  N,     1.0,  GmId(12.8, 280e-6, 0.22),                                               "ss_hot", 56, 3.2),
    Row("xsrcp",  P,     2.0,  GmId(8, 275e-6, 0.33),                                                "ss_hot",  1, 34.0),
    Row("xsrcm",  P,     2.0,  Copy("xsrcp", 1, "twin"),                                             "ss_hot"),
    Row("xcasp",  P,     0.5,  GmId(11.1, 138e-6, 0.48, 0.33),                                       "ss_hot",  1, 39.0),
    Row("xcasm",  P,     0.5,  Copy("xcasp", 1, "twin"),                                             "ss_hot"),
    Row("xcanp",  N,     0.75, GmId(9.7, 138e-6, 0.58, 0.32),                                        "ss_hot",  1, 9.1),
    Row("xcanm",  N,     0.75, Copy("xcanp", 1, "twin"),                                             "ss_hot"),
    Row("xsnkp",  N,     1.0,  GmId(6.5, 138e-6, 0.34),                                              "ss_hot",  4, 4.54),
    Row("xsnkm",  N,     1.0,  Copy("xsnkp", 1, "twin"),                                             "ss_hot",  4),
], notes=["xtail is 56 copies of one unit, so the replica and the bias copy it exactly.",
          "The CMFB sets the whole sink current, and the sinks run at gm/ID 6.5 for a small noise current."])

SWITCH = "least lvt width; the length sets the unit's on-resistance"
CMFB_N, CMFB_P = Copy("xhtpn", 1, "as xhtpn"), Copy("xhtpp", 1, "as xhtpp")

CMFB = Block("sahra_cmfb", "switched-capacitor common-mode feedback", [
    #   device   model  l     target                                                  corner     m  finger
    Row("xhtpn", NL,    0.15, Least("least lvt width", (0.81, 0.05, 0.9)),            "ss_cold", 1, 0.42),
    Row("xhtpp", PL,    0.35, Least("least lvt width and length", (0.9, 0.05, 0.81)), "ss_cold", 1, 0.42),
    Row("xhtmn", NL,    0.15, CMFB_N,                                                 "ss_cold"),
    Row("xhtmp", PL,    0.35, CMFB_P,                                                 "ss_cold"),
    Row("xhbpn", NL,    0.15, CMFB_N,                                                 "ss_cold"),
    Row("xhbpp", PL,    0.35, CMFB_P,                                                 "ss_cold"),
    Row("xhbmn", NL,    0.15, CMFB_N,                                                 "ss_cold"),
    Row("xhbmp", PL,    0.35, CMFB_P,                                                 "ss_cold"),
    Row("xstpn", NL,    0.15, CMFB_N,                                                 "ss_cold"),
    Row("xstpp", PL,    0.35, CMFB_P,                                                 "ss_cold"),
    Row("xstmn", NL,    0.15, CMFB_N,                                                 "ss_cold"),
    Row("xstmp", PL,    0.35, CMFB_P,                                                 "ss_cold"),
    Row("xsbpn", NL,    0.15, CMFB_N,                                                 "ss_cold"),
    Row("xsbpp", PL,    0.35, CMFB_P,                                                 "ss_cold"),
    Row("xsbmn", NL,    0.15, CMFB_N,                                                 "ss_cold"),
    Row("xsbmp", PL,    0.35, CMFB_P,                                                 "ss_cold"),
], units=[("xhtpn", "xhtpp", "rail", "ss_cold", (0.75, 0.9)),
          ("xhtpn", "xhtpp", "rail", "tt", (0.75, 0.9))])

LEVELS = (0.65, 0.9, 1.15)

TG = Block("sahra_tg", "lvt transmission-gate unit, bodies on the rails", [
    #   device  model  l     target                                   corner  m  finger
    Row("xn",   NL,    0.2,  Least(SWITCH, (0.9, 0.05, 0.9)),         "tt",   1, 0.42),
    Row("xp",   PL,    0.35, Ron(4.8e3, LEVELS, "rail", "xn"),        "tt",   1, 2.0),
], units=[("xn", "xp", "rail", "tt", LEVELS), ("xn", "xp", "rail", "ss_cold", LEVELS)])

TGB = Block("sahra_tgb", "lvt transmission-gate unit, bodies on a channel terminal", [
    Row("xn",   NL,    0.4,  Least(SWITCH, (0.9, 0.05, 0.0)),         "tt",   1, 0.42),
    Row("xp",   PL,    0.4,  Ron(5.5e3, LEVELS, "channel", "xn"),     "tt",   1, 1.4),
], units=[("xn", "xp", "channel", "tt", LEVELS), ("xn", "xp", "channel", "ss_cold", LEVELS)])

TGB_CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
TGB.units += [("xn", "xp", "channel", corner, (0.84, 0.96)) for corner in TGB_CORNERS]

TGBP = Block("sahra_tgbp", "vrefp DAC unit, bodies on a channel terminal", [
    Row("xn",   NL,    0.4,  Set(0.68, "carries the unit's share where the p is weak at ss_cold", (0.65, 0.05, 0.0)), "tt", 1, 0.68),
    Row("xp",   PL,    0.4,  Ron(5.6e3, (1.15,), "channel", "xn"),    "tt",   1, 1.25),
], units=[("xn", "xp", "channel", corner, (1.15,)) for corner in TGB_CORNERS],
   notes=["On at vrefp, it follows sahra_tgb at 0.96 V, the middle of the outputs of d = +1 holds."])

TGBN = Block("sahra_tgbn", "vrefn DAC unit, bodies on a channel terminal", [
    Row("xn",   NL,    0.5,  Set(0.44, "longer than the unit's n, which is strongest at 0.65 V", (1.15, 0.05, 0.0)), "tt", 1, 0.44),
    Row("xp",   PL,    0.4,  Ron(5.5e3, (0.65,), "channel", "xn"),    "tt",   1, 1.92),
], units=[("xn", "xp", "channel", corner, (0.65,)) for corner in TGB_CORNERS],
   notes=["On at vrefn, it follows sahra_tgb at 0.84 V, the middle of the outputs of d = -1 holds."])

RF = Block("sahra_rf", "pole-zero cancelling resistance", [
    Row("xr",   "res_high_po", None, Poly(0.97e3, 0.69),          "ss_hot"),
], notes=["The poly part starts from (m + 1)/gm with m = 1 and gm 1.2 mS at ss_hot, 1.67 kOhm. On the extracted",
          "core the wiring of the bottom plates and summing nodes moves the switch pole, and the settle bench",
          "settled fastest at every corner with 1.27 kOhm. The model then put the zero 3 to 11% below the",
          "nearest pole at every corner, so the part was cut to 0.97 kOhm. Its length is the sized figure.",
          "The replica of the feedback switch is two sahra_tgb units, sized in that sheet."])

DIGITAL = "Digital-style devices are sized by rules, and their figures are at full drive (|VGS| = |VDS| = VDD, tt)."


CLKGEN = Block("sahra_clkgen", "non-overlapping phases and comparator clock", [
    Row("Xfb21n",     N, 0.45, Least("delay inverter, long gate")),
    Row("Xfb21p",     P, 0.45, Least("delay inverter, long gate")),
    Row("Xfb22n",     N, 0.45, Copy("Xfb21n", 1, "second delay inverter")),
    Row("Xfb22p",     P, 0.45, Copy("Xfb21p", 1, "second delay inverter")),
    Row("Xgate1ena",  N, 0.15, Set(1.0, "n pair of the p1e gate")),
    Row("Xgate1enb",  N, 0.15, Copy("Xgate1ena", 1, "second of the n pair")),
    Row("Xgate1epb",  P, 0.15, Ratio("Xgate1ena", 5, stack=2)),
    Row("Xgate1epa",  P, 0.15, Ratio("Xgate1ena", 5, stack=2)),
    Row("Xsplit1esn", N, 0.15, Set(0.6, "matches the gate delay")),
    Row("Xsplit1esp", P, 0.15, Ratio("Xsplit1esn", 2.5)),
    Row("Xsplit1etn", N, 0.15, Copy("Xsplit1esn", 1, "stands in for one inverter")),
    Row("Xsplit1etp", P, 0.15, Ratio("Xsplit1etn", 1, "as the n, the gate stays on")),
    Row("Xsplit1edn", N, 0.15, Set(2.0, "40 fF load")),
    Row("Xsplit1edp", P, 0.15, Ratio("Xsplit1edn", 2.5)),
    Row("Xsplit1ecn", N, 0.15, Copy("Xsplit1edn", 1, "40 fF load")),
    Row("Xsplit1ecp", P, 0.15, Ratio("Xsplit1ecn", 2.5)),
    Row("Xfb1e1n",    N, 0.15, Least("delay inverter")),
    Row("Xfb1e1p",    P, 0.15, Least("delay inverter")),
    Row("Xfb1e2n",    N, 0.15, Copy("Xfb1e1n", 1, "second delay inverter")),
    Row("Xfb1e2p",    P, 0.15, Copy("Xfb1e1p", 1, "second delay inverter")),
    Row("Xgate1na",   N, 0.15, Set(1.5, "n pair of the p1 gate")),
    Row("Xgate1nb",   N, 0.15, Copy("Xgate1na", 1, "second of the n pair")),
    Row("Xgate1pb",   P, 0.15, Ratio("Xgate1na", 4, stack=2)),
    Row("Xgate1pa",   P, 0.15, Ratio("Xgate1na", 4, stack=2)),
    Row("Xsplit1sn",  N, 0.15, Set(1.5, "matches the gate delay")),
    Row("Xsplit1sp",  P, 0.15, Ratio("Xsplit1sn", 7 / 3)),
    Row("Xsplit1tn",  N, 0.15, Set(2.5, "stands in for one inverter")),
    Row("Xsplit1tp",  P, 0.15, Ratio("Xsplit1tn", 1, "as the n, the gate stays on")),
    Row("Xsplit1dn",  N, 0.15, Set(6.0, "150 fF load")),
    Row("Xsplit1dp",  P, 0.15, Ratio("Xsplit1dn", 2.5)),
    Row("Xsplit1cn",  N, 0.15, Copy("Xsplit1dn", 1, "150 fF load")),
    Row("Xsplit1cp",  P, 0.15, Ratio("Xsplit1cn", 2.5)),
    Row("Xdclk1n",    N, 0.5,  Least("delay inverter, long gate")),
    Row("Xdclk1p",    P, 0.5,  Least("delay inverter, long gate")),
    Row("Xdclk2n",    N, 0.5,  Copy("Xdclk1n", 1, "delay inverter")),
    Row("Xdclk2p",    P, 0.5,  Copy("Xdclk1p", 1, "delay inverter")),
    Row("Xdclk3n",    N, 0.5,  Copy("Xdclk1n", 1, "delay inverter")),
    Row("Xdclk3p",    P, 0.5,  Copy("Xdclk1p", 1, "delay inverter")),
    Row("Xdclk4n",    N, 0.5,  Copy("Xdclk1n", 1, "delay inverter")),
    Row("Xdclk4p",    P, 0.5,  Copy("Xdclk1p", 1, "delay inverter")),
    Row("Xgateckna",  N, 0.15, Set(0.6, "drives one gate input")),
    Row("Xgatecknb",  N, 0.15, Copy("Xgateckna", 1, "second of the n pair")),
    Row("Xgateckpb",  P, 0.15, Ratio("Xgateckna", 2, stack=2)),
    Row("Xgateckpa",  P, 0.15, Ratio("Xgateckna", 2, stack=2)),
    Row("Xfb11n",     N, 0.4,  Least("delay inverter, long gate")),
    Row("Xfb11p",     P, 0.4,  Least("delay inverter, long gate")),
    Row("Xfb12n",     N, 0.4,  Copy("Xfb11n", 1, "second delay inverter")),
    Row("Xfb12p",     P, 0.4,  Copy("Xfb11p", 1, "second delay inverter")),
    Row("Xgate2na",   N, 0.15, Set(1.0, "n pair of the p2 gate")),
    Row("Xgate2nb",   N, 0.15, Copy("Xgate2na", 1, "second of the n pair")),
    Row("Xgate2pb",   P, 0.15, Ratio("Xgate2na", 5, stack=2)),
    Row("Xgate2pa",   P, 0.15, Ratio("Xgate2na", 5, stack=2)),
    Row("Xsplit2sn",  N, 0.15, Set(0.8, "matches the gate delay")),
    Row("Xsplit2sp",  P, 0.15, Ratio("Xsplit2sn", 2.5)),
    Row("Xsplit2tn",  N, 0.15, Copy("Xsplit2sn", 1, "stands in for one inverter")),
    Row("Xsplit2tp",  P, 0.15, Ratio("Xsplit2tn", 1, "as the n, the gate stays on")),
    Row("Xsplit2dn",  N, 0.15, Set(2.5, "60 fF load")),
    Row("Xsplit2dp",  P, 0.15, Ratio("Xsplit2dn", 2.4)),
    Row("Xsplit2cn",  N, 0.15, Copy("Xsplit2dn", 1, "60 fF load")),
    Row("Xsplit2cp",  P, 0.15, Ratio("Xsplit2cn", 2.4)),
    Row("Xcc1n",      N, 0.15, Set(1.0, "low threshold waits for p1e")),
    Row("Xcc1p",      P, 0.15, Ratio("Xcc1n", 0.6, "narrower than the n, so cc_a rises only once p1e is low")),
    Row("Xcc2n",      N, 0.15, Set(0.8, "taper to the compclk driver")),
    Row("Xcc2p",      P, 0.15, Ratio("Xcc2n", 2.5)),
    Row("Xcc3n",      N, 0.15, Set(2.5, "50 fF load")),
    Row("Xcc3p",      P, 0.15, Ratio("Xcc3n", 2.4)),
], notes=[DIGITAL])

COMP = Block("sahra_comp", "StrongARM comparator with threshold pair and SR latch", [
    Row("Xtail",     N, 0.15, Set(6.0, "sets the evaluation current", (1.8, 0.05, 0.0))),
    Row("Xinsp",     N, 0.25, Set(4.0, "area sets the offset", (0.9, 0.45, 0.0))),
    Row("Xinrm",     N, 0.25, Copy("Xinsp", 1, "matches the signal pair")),
    Row("Xinsm",     N, 0.25, Copy("Xinsp", 1, "twin of the signal pair")),
    Row("Xinrp",     N, 0.25, Copy("Xinsp", 1, "matches the signal pair")),
    Row("Xdly1n",    N, 0.15, Set(0.5, "lines the release up with the tail")),
    Row("Xdly1p",    P, 0.15, Ratio("Xdly1n", 2)),
    Row("Xdly2n",    N, 0.15, Ratio("Xdly1n", 3, "drives the channels of the four dummies")),
    Row("Xdly2p",    P, 0.15, Ratio("Xdly2n", 2)),
    Row("Xduminp",   N, 0.25, Copy("Xinsp", 1, "kickback dummy")),
    Row("Xduminm",   N, 0.25, Copy("Xinsp", 1, "kickback dummy")),
    Row("Xdumrefp",  N, 0.25, Copy("Xinsp", 1, "kickback dummy")),
    Row("Xdumrefm",  N, 0.25, Copy("Xinsp", 1, "kickback dummy")),
    Row("Xlatna",    NL, 0.15, Set(2.0, "regeneration and offset")),
    Row("Xlatnb",    NL, 0.15, Copy("Xlatna", 1, "twin")),
    Row("Xlatpa",    P, 0.15, Set(1.5, "regeneration and offset")),
    Row("Xlatpb",    P, 0.15, Copy("Xlatpa", 1, "twin")),
    Row("Xrstxa",    P, 0.15, Set(1.0, "precharge within the low phase")),
    Row("Xrstxb",    P, 0.15, Copy("Xrstxa", 1, "twin")),
    Row("Xrstdp",    P, 0.15, Set(1.0, "clears the last decision")),
    Row("Xrstdm",    P, 0.15, Copy("Xrstdp", 1, "twin")),
    Row("Xbufa1n",   N, 0.15, Set(0.6, "same load on both sides")),
    Row("Xbufa1p",   P, 0.15, Ratio("Xbufa1n", 2.5)),
    Row("Xbufa2n",   N, 0.15, Set(2.0, "drives the SR latch and ready gates")),
    Row("Xbufa2p",   P, 0.15, Ratio("Xbufa2n", 2.25)),
    Row("Xbufb1n",   N, 0.15, Copy("Xbufa1n", 1, "twin")),
    Row("Xbufb1p",   P, 0.15, Copy("Xbufa1p", 1, "twin")),
    Row("Xbufb2n",   N, 0.15, Copy("Xbufa2n", 1, "twin")),
    Row("Xbufb2p",   P, 0.15, Copy("Xbufa2p", 1, "twin")),
    Row("Xsetqna",   N, 0.15, Set(4.0, "15 fF load")),
    Row("Xsetqnb",   N, 0.15, Copy("Xsetqna", 1, "second of the n stack")),
    Row("Xsetqpa",   P, 0.15, Ratio("Xsetqna", 1, "q rises through one device")),
    Row("Xsetqpb",   P, 0.15, Copy("Xsetqpa", 1, "twin")),
    Row("Xsetqbna",  N, 0.15, Copy("Xsetqna", 1, "twin")),
    Row("Xsetqbnb",  N, 0.15, Copy("Xsetqnb", 1, "twin")),
    Row("Xsetqbpa",  P, 0.15, Copy("Xsetqpa", 1, "twin")),
    Row("Xsetqbpb",  P, 0.15, Copy("Xsetqpb", 1, "twin")),
    Row("Xdoneana",  N, 0.15, Set(1.0, "done_a falls on either input")),
    Row("Xdoneanb",  N, 0.15, Copy("Xdoneana", 1, "twin")),
    Row("Xdoneapb",  P, 0.15, Set(0.6, "weak, so done_a rises late")),
    Row("Xdoneapa",  P, 0.15, Copy("Xdoneapb", 1, "twin")),
    Row("Xdonebna",  N, 0.15, Copy("Xdoneana", 1, "twin")),
    Row("Xdonebnb",  N, 0.15, Copy("Xdoneanb", 1, "twin")),
    Row("Xdonebpb",  P, 0.15, Copy("Xdoneapb", 1, "twin")),
    Row("Xdonebpa",  P, 0.15, Copy("Xdoneapa", 1, "twin")),
    Row("Xdonena",   N, 0.15, Set(0.5, "drives one inverter")),
    Row("Xdonenb",   N, 0.15, Copy("Xdonena", 1, "second of the n pair")),
    Row("Xdonepb",   P, 0.15, Ratio("Xdonena", 2, stack=2)),
    Row("Xdonepa",   P, 0.15, Ratio("Xdonena", 2, stack=2)),
    Row("Xrdy1n",    N, 0.15, Set(1.0, "drives the select logic")),
    Row("Xrdy1p",    P, 0.15, Ratio("Xrdy1n", 2.5)),
], notes=[DIGITAL, "The comparator tail and input pair are at the bias given."])

BLOCKS = [BIAS, OTA, CMFB, COMP, CLKGEN, TG, TGB, TGBP, TGBN, RF]


# ---------------------------------------------------------------------
#  Kit poly resistor
# ---------------------------------------------------------------------

def kit_numbers(text, pattern, where):
    found = re.search(pattern, text)
    if not found:
        raise LookupError(f"{where}: no match for {pattern}")
    return [float(group) for group in found.groups()]


def corner_value(path, name):
    base, step = kit_numbers(path.read_text(), rf"{name} = \{{([-\d.eE+]+)\+corner_factor\*([-\d.eE+]+)\}}",
                             path.name)
    return base + step


def poly_resistance(width, corner, kit=KIT):
    """res_high_po from the kit's model files: heads in Ohm, body in Ohm/um, length added."""
    spec = corners()[corner]
    level = {"high": "high", "low": "low"}.get(spec.get("res"), "nom")
    models = (kit / "continuous" / "models_resistors.spice").read_text()
    found = re.search(r"\.subckt\s+sky130_fd_pr__res_high_po\s(.*?)\.ends", models, re.S)
    if not found:
        raise LookupError("models_resistors.spice: no res_high_po")
    body, where = found.group(1), "res_high_po"
    dw_base, dw_cd = kit_numbers(body, r"rbody_dw = \{([-\d.eE+]+)\+sw_polycd\*([\d.eE+]+)\}", where)
    (head_sheet,) = kit_numbers(body, r"rhead_ps = ([\d.]+)", where)
    narrow, narrow_edge = kit_numbers(body, r"weff = \{w\+rbody_dw-([\d.]+)\*max\(([\d.]+)-w,0\)\+2\*sw_polycd\}",
                                      where)
    (end,) = kit_numbers(body, r"leff = \{l\+([\d.]+)\}", where)
    head_extra, head_length = kit_numbers(body, r"rhead_model w = \{weff\+([\d.]+)\} l = ([\d.]+)", where)
    (tnom,) = kit_numbers(body, r"tnom = ([\d.]+)", where)
    tc1, tc2 = (kit_numbers(models, rf"{name}sky130_fd_pr__res_generic_pobody\s*=\s*([-\d.eE+]+)", "models")[0]
                for name in ("tc1", "tc2"))
    parameters = kit / "continuous" / f"parameters_res_{level}.spice"
    sheet = corner_value(parameters, "sw_sky130_fd_pr__res_high_po_rs")
    head = corner_value(parameters, "sw_poly_head_res")
    polycd = corner_value(kit / "continuous" / f"parameters_fet_{spec['process']}.spice", "sw_polycd")

    weff = width + dw_base + dw_cd * polycd - narrow * max(narrow_edge - width, 0) + 2 * polycd
    rise = spec["temp"] - tnom
    heads = head_sheet * head * head_length / (weff + head_extra)
    return heads, sheet * (1 + tc1 * rise + tc2 * rise**2) / weff, end


# ---------------------------------------------------------------------
#  Sheet
# ---------------------------------------------------------------------

@dataclass
class Result:
    width:   float | None
    grid:    float | None
    point:   dict | None
    corner:  str
    note:    str = ""
    density: float | None = None


def polarity(model):
    return "p" if model.startswith("pfet") else "n"


class Sheet:
    def __init__(self, blocks=BLOCKS, devices=(), folder=TABLE_DIR, kit=KIT):
        self.blocks = {block.name: block for block in blocks}
        self.devices = {(device.block, device.name.lower()): device for device in devices}
        self.folder, self.kit = folder, kit
        self.corners = corners()
        self._tables, self._results, self._moved = {}, {}, {}

    def table(self, model, corner):
        if (model, corner) not in self._tables:
            self._tables[model, corner] = Table(model, corner, self.folder)
        return self._tables[model, corner]

    def find(self, block, name):
        block_name, _, row_name = name.rpartition(".")
        owner = self.blocks[block_name] if block_name else block
        for row in owner.rows:
            if row.name.lower() == row_name.lower():
                return owner, row
        raise KeyError(f"{owner.name} has no sheet row {row_name}")

    def drawn(self, block, row):
        device = self.devices.get((block.name, row.name.lower()))
        return None if device is None else device.w * device.m

    def finger(self, block, row):
        """Finger width whose table row the sheet reads: the drawn one, else the nearest swept."""
        if row.finger is None:
            return None
        device = self.devices.get((block.name, row.name.lower()))
        drawn = device.w / device.nf if device else row.finger
        swept = self.table(row.model, row.corner).fingers(row.l)
        if not swept:
            return None
        nearest = min(swept, key=lambda width: abs(width - drawn))
        if abs(nearest - drawn) > 1e-3:
            self._moved[block.name, row.name.lower()] = f"drawn {drawn:g} um fingers read at {nearest:g} um"
        return nearest

    def result(self, block, row):
        key = block.name, row.name.lower()
        if key not in self._results:
            self._results[key] = self._size(block, row)
        return self._results[key]

    def full_drive(self, row):
        vdd = self.corners["tt"]["vdd"]
        return self.table(row.model, "tt").point(row.l, vdd, vdd, 0.0)

    def _size(self, block, row):
        target = row.target
        result = getattr(self, f"_{type(target).__name__.lower()}")(block, row, target)
        finger = self.finger(block, row)
        if finger and result.grid and result.width and abs(result.width / result.grid - 1) > 0.02:
            result.note += f"; {result.width / result.grid:.2f} times the grid width at {finger:g} um fingers"
        if (block.name, row.name.lower()) in self._moved:
            result.note += f"; {self._moved[block.name, row.name.lower()]}"
        return result

    def _gmid(self, block, row, target):
        table = self.table(row.model, row.corner)
        grid = table.at_gm_id(target.gm_id, row.l, target.vds, target.vsb)
        finger = self.finger(block, row)
        point = table.at_gm_id(target.gm_id, row.l, target.vds, target.vsb, finger) if finger else grid
        note = f"VGS {point['vgs']:.3f} V, gm {point['gm_id'] * target.current * 1e3:.3g} mS"
        return Result(target.current / point["id_w"] / row.m, target.current / grid["id_w"] / row.m,
                      point, row.corner, note, point["id_w"])

    def _drop(self, block, row, target):
        diode_block, diode_row = self.find(block, target.diode)
        diode = self.result(diode_block, diode_row)
        if diode.width is None:
            return Result(None, None, None, row.corner, f"{target.diode} is not sized")
        density = target.current / (diode.width * diode_row.m)
        diode_table = self.table(diode_row.model, row.corner)
        diode_finger = self.finger(diode_block, diode_row)
        table = self.table(row.model, row.corner)
        finger = self.finger(block, row)

        def gate(drop):
            return drop + diode_table.at_density(density, diode_row.l, None, drop, diode_finger)["vgs"]

        vgs = gate(target.drop)
        grid = table.point(row.l, vgs, target.drop)
        point = table.point(row.l, vgs, target.drop, width=finger) if finger else grid
        note = f"VGS {vgs:.3f} V"
        drawn = self.drawn(block, row)
        if drawn:
            low, high = VDS[1], VDS[-4]
            for _ in range(30):
                middle = (low + high) / 2
                current = table.point(row.l, gate(middle), middle, width=finger)["id_w"] * drawn
                low, high = (middle, high) if current < target.current else (low, middle)
            note += f"; the drawn width drops {low:.3f} V"
        return Result(target.current / point["id_w"] / row.m, target.current / grid["id_w"] / row.m,
                      point, row.corner, note, point["id_w"])

    def bias(self, model, level, body, vdd):
        """VGS and VSB of a switch device, on, passing level with small VDS."""
        vgs = vdd - level if polarity(model) == "n" else level
        vsb = 0.0 if body == "channel" else level if polarity(model) == "n" else vdd - level
        return vgs, vsb

    def unit_conductance(self, row, width, level, body, corner, finger):
        vdd = self.corners[corner]["vdd"]
        vgs, vsb = self.bias(row.model, level, body, vdd)
        return self.table(row.model, corner).conductance(row.l, vgs, vsb, finger) * width * row.m

    def _ron(self, block, row, target):
        partner_block, partner_row = self.find(block, target.partner)
        partner = self.result(partner_block, partner_row)
        own_finger, partner_finger = self.finger(block, row), self.finger(partner_block, partner_row)
        widths = []
        for fingers in ((None, None), (own_finger, partner_finger)):
            needed = []
            for level in target.levels:
                other = self.unit_conductance(partner_row, partner.width, level, target.body, row.corner,
                                              fingers[1])
                own = self.unit_conductance(row, 1.0, level, target.body, row.corner, fingers[0])
                needed.append(((1 / target.ohms - other) / own, level))
            widths.append(max(needed))
        (grid, _), (width, worst) = widths
        vgs, vsb = self.bias(row.model, worst, target.body, self.corners[row.corner]["vdd"])
        point = self.table(row.model, row.corner).point(row.l, vgs, VDS[0], vsb, own_finger)
        return Result(width, grid, point, row.corner, f"worst at {worst:g} V")

    def _poly(self, block, row, target):
        try:
            heads, per_length, end = poly_resistance(target.width, row.corner, self.kit)
        except (LookupError, OSError) as error:
            return Result(None, None, None, row.corner, f"the poly value is the kit model's, simulated ({error})")
        length = (target.ohms - heads) / per_length - end
        figures = []
        for corner in ("tt", "ss_hot", "ff_cold"):
            corner_heads, corner_length, _ = poly_resistance(target.width, corner, self.kit)
            figures.append(f"{(corner_heads + corner_length * (length + end)) / 1e3:.3g}")
        note = (f"kit model, heads {heads:.0f} Ohm and body {per_length:.0f} Ohm/um at {row.corner}; "
                + "/".join(figures) + " kOhm at tt/ss_hot/ff_cold")
        return Result(length, None, None, row.corner, note)

    def _least(self, block, row, target):
        point = self._rule_point(block, row, target.at)
        return Result(LEAST, None, point, row.corner if target.at else "tt", target.reason)

    def _set(self, block, row, target):
        point = self._rule_point(block, row, target.at)
        return Result(target.width, None, point, row.corner if target.at else "tt", target.reason)

    def _rule_point(self, block, row, at):
        if at is None:
            return self.full_drive(row)
        return self.table(row.model, row.corner).point(row.l, *at, width=self.finger(block, row))

    def _copy(self, block, row, target):
        source_block, source_row = self.find(block, target.of)
        source = self.result(source_block, source_row)
        drawn = self.drawn(source_block, source_row)
        note = target.reason
        if drawn is None:
            return Result(None, None, None, source.corner, f"{target.of} is not in the netlists")
        width = float(target.fraction) * drawn / row.m
        point = source.point
        same = (row.model, row.l, target.vds, target.vsb) == (source_row.model, source_row.l, None, None)
        if source.density and source.point and not same:
            vds = source.point["vds"] if target.vds is None else target.vds
            vsb = source.point["vsb"] if target.vsb is None else target.vsb
            point = self.table(row.model, source.corner).at_density(source.density, row.l, vds, vsb)
        elif source.point and (row.model, row.l) != (source_row.model, source_row.l):
            point = self.full_drive(row)
        return Result(width, None, point, source.corner, note, source.density)

    def _ratio(self, block, row, target):
        source_block, source_row = self.find(block, target.of)
        drawn = self.drawn(source_block, source_row)
        if drawn is None:
            return Result(None, None, None, "tt", f"{target.of} is not in the netlists")
        note = target.reason
        if polarity(row.model) != polarity(source_row.model):
            drive = self.full_drive(source_row)["id_w"] / self.full_drive(row)["id_w"] * target.stack
            stack = ", two-high stack" if target.stack == 2 else ""
            note = f"{note}{stack}; equal drive at {drive:.2f}"
        width = target.ratio * drawn / row.m
        return Result(width, None, self.full_drive(row), "tt", note)

    def resistance(self, block, pair, body, corner, level):
        """On-resistance of a transmission-gate pair as drawn, small VDS."""
        conductance = 0.0
        for name in pair:
            row = self.find(block, name)[1]
            width = self.drawn(block, row) or self.result(block, row).width
            conductance += self.unit_conductance(row, width / row.m, level, body, corner,
                                                 self.finger(block, row))
        return 1 / conductance

    def units(self, block):
        """On-resistance of each transmission-gate pair at its levels."""
        lines = []
        for first, second, body, corner, levels in block.units:
            figures = [f"{self.resistance(block, (first, second), body, corner, level) / 1e3:.2f}"
                       for level in levels]
            lines.append(f"{first} with {second} at {corner}: " + ", ".join(figures)
                         + " kOhm at " + ", ".join(f"{level:g}" for level in levels) + " V")
        return lines


# ---------------------------------------------------------------------
#  Netlists against the sheet
# ---------------------------------------------------------------------

def within(value, sheet, rounding):
    step, unit = rounding
    allowed = step / 2 * (sheet / 100 if unit == "%" else 1)
    return abs(value - sheet) <= allowed + SLACK


def check(device, row, result):
    where = f"{device.place}: {device.block} {device.name}"
    if device.model != row.model.lower():
        return [f"{where} is {device.model}, the sheet has {row.model}"]
    if device.kind == "res":
        fixed, sized, dimension = device.w, device.l, "length"
        expected = row.target.width
    else:
        fixed, sized, dimension = device.l, device.w, "width"
        expected = row.l
        if device.m != row.m:
            return [f"{where} has m={device.m}, the sheet has m={row.m}"]
    if abs(fixed - expected) > SLACK:
        other = "width" if device.kind == "res" else "length"
        return [f"{where} {other} {fixed:g} um differs from the sheet's {expected:g} um"]
    if result.width is None:
        return [f"{where} cannot be sized: {result.note}"]
    if device.rounding is None:
        return [f"{where} states no {dimension} rounding"]
    if not within(sized, result.width, device.rounding):
        return [f"{where} {dimension} {sized:g} um is outside the sheet's {result.width:.4g} um "
                f"rounded to {rounding_text(device.rounding)}"]
    return []


def compare(sheet, devices):
    problems, seen = [], set()
    rows = {(block.name, row.name.lower()): (block, row) for block in sheet.blocks.values() for row in block.rows}
    for device in devices:
        if device.kind == "cap":
            continue
        key = device.block, device.name.lower()
        if key not in rows:
            problems.append(f"{device.place}: {device.block} {device.name} has no sheet row")
        elif key in seen:
            problems.append(f"{device.place}: {device.block} {device.name} appears twice")
        else:
            seen.add(key)
            problems += check(device, rows[key][1], sheet.result(*rows[key]))
    for key, (block, row) in rows.items():
        if key not in seen:
            problems.append(f"sheet row {block.name} {row.name} has no device in the netlists")
    return problems


def check_netlists(folder=SPICE, tables=TABLE_DIR, blocks=BLOCKS):
    devices = read_netlists(folder)
    sheet = Sheet(blocks, devices, tables)
    return sheet, devices, compare(sheet, devices)


# ---------------------------------------------------------------------
#  Printing
# ---------------------------------------------------------------------

COLUMNS = ["device", "model", "L", "m", "target", "corner", "grid", "sheet", "netlist", "step",
           "gm/gds", "fT GHz", "Vdsat", "note"]


def number(value, digits=4):
    return "-" if value is None else f"{value:.{digits}g}"


def rounding_text(rounding):
    step, unit = rounding
    return f"{step:g}%" if unit == "%" else f"{step:g} um"


def table_rows(sheet, block, devices):
    drawn = {(device.block, device.name.lower()): device for device in devices}
    lines = []
    for row in block.rows:
        result = sheet.result(block, row)
        device = drawn.get((block.name, row.name.lower()))
        point = result.point or {}
        netlist = None if device is None else device.l if device.kind == "res" else device.w
        step = "-" if device is None or device.rounding is None else rounding_text(device.rounding)
        lines.append([row.name, row.model, "-" if row.l is None or device and device.kind == "res" else f"{row.l:g}",
                      str(row.m), row.target.text(), result.corner, number(result.grid), number(result.width),
                      number(netlist), step, number(point.get("gm_gds"), 3),
                      "-" if "ft" not in point else f"{point['ft'] / 1e9:.3g}",
                      "-" if "vdsat" not in point else f"{point['vdsat'] * 1e3:.0f} mV", result.note])
    return lines


HEADING = """\
Widths are in um. The grid width comes from the 5 um tables alone, the sheet width reads the
drawn finger, and the netlist width must lie within half the stated step of the sheet's. Rule
rows take their width from the drawn device they name, and copies show the figures of the
device they copy.\
"""


def render(sheet, block, devices):
    lines = [COLUMNS] + table_rows(sheet, block, devices)
    widths = [max(len(line[index]) for line in lines) for index in range(len(COLUMNS))]
    text = [f"{block.name} -- {block.about}", ""]
    for line in lines:
        text.append("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip())
    extra = block.notes + sheet.units(block)
    if extra:
        text.append("")
        text += [f"  {note}" for note in extra]
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="sizing sheet of the SAHRA blocks from the gm/ID tables")
    parser.add_argument("--block", help="one block, for example sahra_ota")
    parser.add_argument("--spice", type=Path, default=SPICE)
    parser.add_argument("--tables", type=Path, default=TABLE_DIR)
    args = parser.parse_args(argv)
    names = [block.name for block in BLOCKS]
    if args.block and args.block not in names:
        print(f"sizing: no block {args.block}; blocks are {', '.join(names)}", file=sys.stderr)
        return 2
    try:
        sheet, devices, problems = check_netlists(args.spice, args.tables)
    except (NetlistError, FileNotFoundError, LookupError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 2
    print(HEADING, end="\n\n")
    for block in BLOCKS:
        if args.block in (None, block.name):
            print(render(sheet, block, devices), end="\n\n")
    for problem in problems:
        if args.block is None or f" {args.block} " in f" {problem} ":
            print(f"off sheet: {problem}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
