"""usage: python ibis_parsers.py OWN.tsv FILE...

OWN.tsv holds the own reader's values, one a line: file, model, keyword, index, row, column, value.
Prints one record a line, its fields separated by tabs and the first its kind (see emit's callers).
Exits 3 when a parser is missing or not the pinned version, after a record `missing PARSER WHY`.
"""

import importlib.metadata
import math
import re
import sys
from decimal import Decimal

PINNED = {"ecdtools": "0.7.0", "eda-ibis-parser": "0.1.1"}
PARSERS = list(PINNED)

KNOWN = {
    "ecdtools-temperature-range": (
        "ecdtools",
        "[Temperature Range] is read with min and max exchanged: the third value goes into its "
        "minimum and the second into its maximum. IBIS 3.2 (Section 6, Model Statement, "
        "[Temperature Range]) puts the temperature of the slow, weak corner under min, which for "
        "CMOS is the highest, so the file is right and the parser's minimum is the file's max column."),
    "eda-lower-case-kilo": (
        "eda-ibis-parser",
        "a value with the scale letter k (kilo, IBIS 3.2 Section 3) is read as its mantissa alone: "
        "1.5k reads as 1.5, because the parser knows only the upper-case K and takes the k for a "
        "unit letter."),
    "eda-binary-scale": (
        "eda-ibis-parser",
        "a value with a scale letter is read as float(mantissa) times the scale as a binary "
        "double, so it can lie one unit in the last place off the correctly rounded value "
        "(2.2p reads as 2.2000000000000003e-12)."),
    "eda-keyword-spelling": (
        "eda-ibis-parser",
        "a keyword not spelled exactly as IBIS prints it ([pulldown], [GND_Clamp]) is refused, "
        "although IBIS 3.2 (Section 3) makes keywords case-insensitive and underscores equal to "
        "spaces. The file is then compared with ecdtools alone and does not count as parsed."),
}

KEYWORDS = {
    "temperature range": "Temperature Range", "voltage range": "Voltage Range",
    "pulldown": "Pulldown", "pullup": "Pullup", "gnd clamp": "GND Clamp", "power clamp": "POWER Clamp",
    "ramp": "Ramp", "rising waveform": "Rising Waveform", "falling waveform": "Falling Waveform",
    "package": "Package",
}
SUBPARAMETERS = {"c_comp": "C_comp", "vinl": "Vinl", "vinh": "Vinh", "vmeas": "Vmeas", "cref": "Cref",
                 "rref": "Rref", "vref": "Vref"}
TABLES = ("pulldown", "pullup", "gnd clamp", "power clamp")
WAVES = ("rising waveform", "falling waveform")
CORNERS = ("typ", "min", "max")
WORDS = ("model_type", "polarity", "enable")
NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"


class Refused(Exception):
    def __init__(self, line, message):
        super().__init__(message)
        self.line = line


def canon(name):
    return re.sub(r"\s+", " ", name.replace("_", " ").strip().lower())


def show(key):
    model, keyword, index, row, column = key
    where = f"[{KEYWORDS[keyword]}]" if keyword in KEYWORDS else SUBPARAMETERS.get(keyword, keyword)
    if keyword in WAVES:
        where += f" {index + 1}"
    if row:
        where += f" row {row}"
    return f"{model or 'component'} {where} {column}"


def locate(path):
    """Every number of the file as written, by key: {key: (line, text)}."""
    out = {}
    model, keyword, count, row = "", None, {}, 0
    with open(path, encoding="latin-1") as fh:
        lines = fh.read().split("\n")
    for n, raw in enumerate(lines, 1):
        text = raw.split("|", 1)[0].rstrip()
        if not text.strip():
            continue
        head = re.match(r"\[([^\]]+)\](.*)$", text)
        if head:
            keyword, row = canon(head[1]), 0
            args = head[2].split()
            if keyword == "model":
                model, count = head[2].strip(), {}
            elif keyword in ("temperature range", "voltage range") and len(args) == 3:
                for corner, token in zip(CORNERS, args):
                    out[(model, keyword, 0, 0, corner)] = (n, token)
            if keyword in WAVES:
                count[keyword] = count.get(keyword, -1) + 1
            continue
        tokens = text.split()
        if keyword == "package" and len(tokens) == 4:
            for corner, token in zip(CORNERS, tokens[1:]):
                out[("", "package", 0, 0, f"{tokens[0].lower()}({corner})")] = (n, token)
        elif keyword == "model":
            if tokens[0].lower() == "c_comp" and len(tokens) == 4:
                for corner, token in zip(CORNERS, tokens[1:]):
                    out[(model, "c_comp", 0, 0, corner)] = (n, token)
            else:
                pair = re.match(r"(\S+?)\s*(?:=\s*|\s+)(\S+)$", text.strip())
                if pair and pair[1].lower() not in WORDS:
                    out[(model, pair[1].lower(), 0, 0, "value")] = (n, pair[2])
        elif keyword in TABLES and len(tokens) == 4:
            row += 1
            for column, token in zip(("voltage",) + CORNERS, tokens):
                out[(model, keyword, 0, row, column)] = (n, token)
        elif keyword == "ramp":
            if re.match(r"(?i)dv/dt_[rf]$", tokens[0]) and len(tokens) == 4:
                edge = tokens[0][-1].lower()
                for corner, token in zip(CORNERS, tokens[1:]):
                    parts = token.split("/") if token.upper() != "NA" else [token, token]
                    for what, part in zip(("dv", "dt"), parts):
                        out[(model, "ramp", 0, 0, f"{what}_{edge}({corner})")] = (n, part)
            else:
                pair = re.match(r"(\S+?)\s*(?:=\s*|\s+)(\S+)$", text.strip())
                if pair:
                    out[(model, "ramp", 0, 0, pair[1].lower())] = (n, pair[2])
        elif keyword in WAVES:
            index = count[keyword]
            pair = re.match(r"([A-Za-z_]\S*?)\s*(?:=\s*|\s+)(\S+)$", text.strip())
            if pair and pair[1].upper() != "NA":
                out[(model, keyword, index, 0, pair[1].lower())] = (n, pair[2])
            elif len(tokens) == 4:
                row += 1
                for column, token in zip(("time",) + CORNERS, tokens):
                    out[(model, keyword, index, row, column)] = (n, token)
    return out


def own_values(path):
    """The own reader's values by file, then key: {file: {key: float or 'NA'}}."""
    out = {}
    with open(path) as fh:
        for n, line in enumerate(fh, 1):
            fields = line.rstrip("\n").split("\t")
            if len(fields) != 7:
                raise SystemExit(f"{path}:{n}: {len(fields)} fields, not 7")
            file, model, keyword, index, row, column, value = fields
            out.setdefault(file, {})[(model, keyword, int(index), int(row), column)] = \
                "NA" if value == "NA" else float(value)
    return out


def plain(value):
    """A parser's value as a float, or 'NA'."""
    if value is None or value == "NA":
        return "NA"
    return float(value)


# ecdtools

def ecdtools_values(path, written):
    from ecdtools import ibis
    import textparser
    try:
        parsed = ibis.load_file(path, transform=True)
    except textparser.ParseError as error:
        raise Refused(error.line, str(error).splitlines()[0])
    except ibis.Error as error:
        token = re.search(r"got (.*)\.$", str(error))
        lines = sorted(n for n, text in written.values() if token and text == token[1])
        raise Refused(lines[0] if lines else 0, str(error))
    except Exception as error:
        raise Refused(0, f"{type(error).__name__}: {error}")

    out = {}

    def triple(model, keyword, group, exists=True):
        if exists and group.typical is not None:
            for corner, value in zip(CORNERS, (group.typical, group.minimum, group.maximum)):
                out[(model, keyword, 0, 0, corner)] = plain(value)

    def rows(model, keyword, index, first, samples):
        for row, sample in enumerate(samples or [], 1):
            for column, value in zip((first,) + CORNERS, sample):
                out[(model, keyword, index, row, column)] = plain(value)

    for component in parsed.components:
        for name in ("r_pkg", "l_pkg", "c_pkg"):
            group = getattr(component.package, name)
            if group.typical is not None:
                for corner, value in zip(CORNERS, (group.typical, group.minimum, group.maximum)):
                    out[("", "package", 0, 0, f"{name}({corner})")] = plain(value)
    for model in parsed.models:
        name = model.name
        for sub in ("c_comp", "c_comp_pullup", "c_comp_pulldown", "c_comp_power_clamp", "c_comp_gnd_clamp"):
            triple(name, sub, getattr(model, sub))
        for sub in ("vinl", "vinh", "vmeas", "cref", "rref", "vref"):
            if getattr(model, sub) is not None:
                out[(name, sub, 0, 0, "value")] = plain(getattr(model, sub))
        triple(name, "temperature range", model.temperature_range)
        triple(name, "voltage range", model.voltage_range)
        for keyword, table in zip(TABLES, (model.pulldown, model.pullup, model.gnd_clamp, model.power_clamp)):
            rows(name, keyword, 0, "voltage", table)
        if model.ramp is not None:
            for edge, entry in (("r", model.ramp.dv_dt_r), ("f", model.ramp.dv_dt_f)):
                for corner, value in zip(CORNERS, entry or []):
                    dv, dt = value if value is not None else (None, None)
                    out[(name, "ramp", 0, 0, f"dv_{edge}({corner})")] = plain(dv)
                    out[(name, "ramp", 0, 0, f"dt_{edge}({corner})")] = plain(dt)
            if model.ramp.r_load is not None:
                out[(name, "ramp", 0, 0, "r_load")] = plain(model.ramp.r_load)
        for keyword, waves in zip(WAVES, (model.rising_waveforms, model.falling_waveforms)):
            for index, wave in enumerate(waves):
                if wave.r_fixture is not None:
                    out[(name, keyword, index, 0, "r_fixture")] = plain(wave.r_fixture)
                for column, value in zip(("v_fixture", "v_fixture_min", "v_fixture_max"),
                                         (wave.v_fixture.typical, wave.v_fixture.minimum, wave.v_fixture.maximum)):
                    if value is not None:
                        out[(name, keyword, index, 0, column)] = plain(value)
                rows(name, keyword, index, "time", wave.table.samples)
    return out


# eda-ibis-parser

def eda_values(path, written):
    from ibis_parser import IBISParser, IBISError
    from ibis_parser import DictNode, EqSignStrNode, SpaceSignStrNode
    parsed = IBISParser(path)
    try:
        parsed.reader()
    except IBISError as error:
        found = re.search(r"at line (\d+)|\(lines \[(\d+),", error.message)
        line = int(found[1] or found[2]) if found else 0
        if not found and "Last block" in error.message:
            line = sum(1 for _ in open(path, encoding="latin-1"))
        raise Refused(line, error.message)
    except Exception as error:
        raise Refused(0, f"{type(error).__name__}: {error}")

    out = {}

    def number(key, text, line):
        # read as strings; each converted by the parser's own string2float
        if text == "NA":
            out[key] = "NA"
            return
        try:
            out[key] = IBISParser.string2float(text, die_on_error=True)
        except IBISError as error:
            raise Refused(written.get(key, (line,))[0], error.message)

    def table(model, keyword, index, first, block):
        node = getattr(block, "table", None)
        for row, cells in enumerate(node.content if node else [], 1):
            for column, text in zip((first,) + CORNERS, cells):
                number((model, keyword, index, row, column), text, node.line_number + row - 1)

    for block in parsed.blocks:
        if block.name == "Component":
            for package in block.get_blocks("Package", quiet=True):
                for node in package.nodes:
                    if isinstance(node, DictNode):
                        for corner in CORNERS:
                            number(("", "package", 0, 0, f"{node.name.lower()}({corner})"),
                                   node.content[corner], node.line_number)
        if block.name != "Model":
            continue
        name = block.title
        for node in block.nodes:
            if isinstance(node, DictNode):
                for corner in CORNERS:
                    number((name, node.name.lower(), 0, 0, corner), node.content[corner], node.line_number)
            elif isinstance(node, (EqSignStrNode, SpaceSignStrNode)) and node.name.lower() not in WORDS:
                number((name, node.name.lower(), 0, 0, "value"), node.content.strip(), node.line_number)
        waves = {}
        for sub in block.blocks:
            keyword = canon(sub.name)
            if keyword in ("temperature range", "voltage range"):
                for corner in CORNERS:
                    number((name, keyword, 0, 0, corner), sub.value.content[corner], sub.value.line_number)
            elif keyword in TABLES:
                table(name, keyword, 0, "voltage", sub)
            elif keyword == "ramp":
                for node in sub.nodes:
                    if isinstance(node, DictNode):
                        edge = node.name[-1].lower()
                        for corner in CORNERS:
                            text = node.content[corner]
                            parts = [text, text] if text == "NA" else text.split("/")
                            if len(parts) != 2:
                                raise Refused(node.line_number, f"{node.name} {corner} '{text}' is not dV/dt")
                            for what, part in zip(("dv", "dt"), parts):
                                number((name, "ramp", 0, 0, f"{what}_{edge}({corner})"), part, node.line_number)
                    elif isinstance(node, EqSignStrNode):
                        number((name, "ramp", 0, 0, node.name.lower()), node.content, node.line_number)
            elif keyword in WAVES:
                index = waves[keyword] = waves.get(keyword, -1) + 1
                for node in sub.nodes:
                    if isinstance(node, EqSignStrNode):
                        number((name, keyword, index, 0, node.name.lower()), node.content, node.line_number)
                table(name, keyword, index, "time", sub)
    return out


READERS = {"ecdtools": ecdtools_values, "eda-ibis-parser": eda_values}


# the named exceptions: each a test of one parser's value against the own reader's

# Each exception holds only where the own reader has the exact value of what is written, so that
# a fault of the own reader is never excused.
POWERS = {"T": 12, "G": 9, "M": 6, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15}
SCALE = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "G": 1e9, "M": 1e6}


def exact(text):
    """The correctly rounded value of an IBIS number, or None."""
    found = re.fullmatch(f"({NUMBER})([TGMkmunpf]?)[VAFHs]?", text)
    if not found:
        return None
    return float(Decimal(found[1]).scaleb(POWERS.get(found[2], 0)))


def temperature_exchange(parser, key, text, own, got, values):
    model, keyword, index, row, column = key
    if parser != "ecdtools" or keyword != "temperature range" or column not in ("min", "max") or own != exact(text):
        return False
    other = values.get((model, keyword, index, row, "max" if column == "min" else "min"))
    return other is not None and got == other


def lower_case_kilo(parser, key, text, own, got, values):
    found = re.fullmatch(f"({NUMBER})k", text)
    return parser == "eda-ibis-parser" and bool(found) and own == exact(text) and got == float(found[1])


def binary_scale(parser, key, text, own, got, values):
    found = re.fullmatch(f"({NUMBER})([munpfGM])[A-Za-z]?", text)
    return (parser == "eda-ibis-parser" and bool(found) and own == exact(text)
            and got == float(found[1]) * SCALE[found[2]])


EXCEPTIONS = [("ecdtools-temperature-range", temperature_exchange),
              ("eda-lower-case-kilo", lower_case_kilo),
              ("eda-binary-scale", binary_scale)]


def spelling_refusal(parser, message):
    found = re.search(r"Block '\[(.+)\]' is not supported", message)
    if parser != "eda-ibis-parser" or not found:
        return False
    from ibis_parser import IBISParser
    spelled = {canon(name): name for name in IBISParser._keyword_class_map}
    return canon(found[1]) in spelled and spelled[canon(found[1])] != found[1]


def same(a, b):
    if a == "NA" or b == "NA":
        return a == b
    return a == b and not math.isnan(a)


def emit(*fields):
    print("\t".join(str(field).replace("\t", " ").replace("\n", " ") for field in fields))


def shown(value):
    return "none" if value is None else "NA" if value == "NA" else repr(value)


def compare(path, own):
    written = locate(path)
    emit("values", path, len(written))
    got = {}
    for parser in PARSERS:
        try:
            got[parser] = READERS[parser](path, written)
            emit("read", parser, path, len(got[parser]))
        except Refused as refusal:
            if spelling_refusal(parser, str(refusal)):
                emit("excused", parser, path, refusal.line, "eda-keyword-spelling", refusal)
            else:
                emit("refused", parser, path, refusal.line, refusal)
    keys = sorted(set(written) | set(own) | {key for values in got.values() for key in values},
                  key=lambda key: (written.get(key, (0,))[0], key))
    between = 0
    compared = dict.fromkeys(got, 0)
    for key in keys:
        line, text = written.get(key, (0, ""))
        if key not in own and key[1] == "package":
            # the own reader checks [Package] (all 0) and returns none of it: the parsers against each other
            read = [got[parser].get(key) for parser in got]
            between += 1
            if len(read) == 2 and not same(*[r if r is not None else "none" for r in read]):
                emit("mismatch", "/".join(got), path, line, show(key), text, "none", "/".join(map(shown, read)))
            continue
        for parser, values in got.items():
            compared[parser] += 1
            mine, theirs = own.get(key), values.get(key)
            if mine is not None and theirs is not None and same(mine, theirs):
                continue
            if mine is not None and theirs is not None and theirs != "NA" and mine != "NA":
                name = next((name for name, test in EXCEPTIONS if test(parser, key, text, mine, theirs, own)), None)
                if name:
                    emit("exception", name, parser, path, line, show(key), text, shown(mine), shown(theirs))
                    continue
            emit("mismatch", parser, path, line, show(key), text, shown(mine), shown(theirs))
    for parser, count in compared.items():
        emit("compared", parser, path, count)
    emit("between", path, between)


def main(argv):
    if len(argv) < 3:
        print(__doc__.strip().splitlines()[0], file=sys.stderr)
        return 2
    for parser, version in PINNED.items():
        try:
            installed = importlib.metadata.version(parser)
            __import__("ecdtools.ibis" if parser == "ecdtools" else "ibis_parser.parser")
        except Exception as error:
            emit("missing", parser, f"{type(error).__name__}: {error}")
            return 3
        if installed != version:
            emit("missing", parser, f"{installed} is installed; the comparison and its exceptions are for {version}")
            return 3
        emit("version", parser, installed)
    emit("version", "textparser", importlib.metadata.version("textparser"))
    for name, (parser, text) in KNOWN.items():
        emit("known", name, parser, text)
    own = own_values(argv[1])
    for path in argv[2:]:
        compare(path, own.get(path, {}))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
