"""Schematic rendering tests."""

import re
import subprocess
import sys
import tomllib
from pathlib import Path

import jinja2
import pytest

from abiwake import celltest, spec
from abiwake.schematic import SizeTable, missing_key_type, netlist

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "design" / "sizes.toml"
PFET = "pfet_g5v0d10v5"
NFET = "nfet_g5v0d10v5"
CAP = "cap_mim_m3_1"


def expected_devices(sizes):
    """Devices of beta_bias as (pins, model, sizes), keyed by netlist name."""
    cell = sizes["beta_bias"]
    devices = {}

    def mos(name, model, pins, w, l, nf=1, mult=1):
        devices[name] = (pins, model, {"W": w, "L": l, "nf": nf, "m": mult})

    def chain(name, node, count, model, l, top, bottom):
        nets = [top] + [f"{node}{index}" for index in range(1, count)] + [bottom]
        for index in range(1, count + 1):
            devices[f"{name}{index}"] = ((nets[index - 1], nets[index], "VSS"), model, {"L": l, "m": 1})

    # Mirror, pair and R_B
    mirror, pair = cell["mirror"], cell["pair"]
    mos("XMP1", PFET, ("pbias", "pbias", "VDD", "VDD"), mirror["w"], mirror["l"])
    mos("XMP2", PFET, ("nbias", "pbias", "VDD", "VDD"), mirror["w"], mirror["l"])
    mos("XMPT", PFET, ("vhigh", "pbias", "VDD", "VDD"), mirror["w"], mirror["l"])
    mos("XMN1", NFET, ("nbias", "nbias", "VSS", "VSS"), pair["w"], pair["l"])
    mos("XMN2", NFET, ("pbias", "nbias", "rb", "VSS"), pair["w"], pair["l"], mult=pair["k"])
    rb = cell["rb"]
    chain("XRB", "rb_", rb["count"], rb["model"], rb["l"], "rb", "VSS")

    # Divider string
    string = cell["string"]
    chain("XR2_", "r2_", string["r2_count"], string["model"], string["l"], "vhigh", "vlow")
    chain("XR1_", "r1_", string["r1_count"], string["model"], string["l"], "vlow", "VSS")

    # Start-up
    pullup = cell["startup_pullup"]
    nets = ["VDD"] + [f"su_{index}" for index in range(1, pullup["count"])] + ["x"]
    for index in range(1, pullup["count"] + 1):
        pins = (nets[index], "VSS", nets[index - 1], "VDD")
        mos(f"XMS1_{index}", PFET, pins, pullup["w"], pullup["l"])
    sense, injector = cell["startup_sense"], cell["startup_injector"]
    mos("XMS2", NFET, ("x", "nbias", "VSS", "VSS"), sense["w"], sense["l"], mult=sense["count"])
    mos("XMS3", NFET, ("pbias", "x", "VSS", "VSS"), injector["w"], injector["l"])

    # Decaps
    decap = cell["decap"]
    for name, pins in [("XCPB", ("pbias", "VDD")), ("XCNB", ("nbias", "VSS")),
                       ("XCH", ("vhigh", "VSS")), ("XCL", ("vlow", "VSS"))]:
        devices[name] = (pins, CAP, {"W": decap["w"], "L": decap["l"], "m": 1})
    return devices


def render(*arguments):
    command = [sys.executable, "-m", "abiwake.schematic", "beta_bias", *map(str, arguments)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def instances(schematic):
    """Kit instances of an xschem schematic as {name: (symbol, properties)}."""
    found = {}
    for line in schematic.read_text().splitlines():
        match = re.match(r"C \{(sky130_fd_pr/\S+)\.sym\} \S+ \S+ \S+ \S+ \{(.*)\}$", line)
        if match:
            properties = dict(item.split("=", 1) for item in match.group(2).split())
            found[properties["name"]] = (match.group(1), properties)
    return found


def netlist_devices(netlist):
    """X lines of a SPICE subcircuit as {name: (pins, model, sizes)}."""
    devices, ports = {}, None
    for line in netlist.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*") or words[0] == ".ends":
            continue
        if words[0] == ".subckt":
            ports = words[1:]
            continue
        assert words[0].startswith("X"), f"unexpected netlist line: {line}"
        nodes = [word for word in words[1:] if "=" not in word]
        values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        values.pop("mult", None)
        model = nodes.pop().removeprefix("sky130_fd_pr__")
        devices[words[0]] = (tuple(nodes), model, {key: float(value) for key, value in values.items()})
    return ports, devices


def check_netlist(netlist, ports, expected):
    """Holds a netlisted subcircuit to its ports and to the expected devices, pins and sizes."""
    found_ports, devices = netlist_devices(netlist)
    print(f"comparing {len(devices)} netlist devices of {netlist.name}")
    assert found_ports == ports
    assert sorted(devices) == sorted(expected)
    for name, (pins, model, sizes) in expected.items():
        assert devices[name][:2] == (pins, model), name
        assert devices[name][2] == pytest.approx(sizes), name


@pytest.fixture(scope="module")
def rendered(tmp_path_factory):
    folder = tmp_path_factory.mktemp("schematic")
    print(f"rendering beta_bias into {folder}")
    result = render("--output-dir", folder)
    assert result.returncode == 0, result.stderr
    return folder / "beta_bias.sch"


def test_header(rendered):
    lines = rendered.read_text().splitlines()
    print("checking the header")
    assert lines[0].startswith("v {xschem version=3.4")
    assert "Generated by abiwake/schematic.py" in lines[1]
    assert "design/sizes.toml" in lines[1]


def test_devices_in_schematic(rendered):
    expected = expected_devices(tomllib.loads(SIZES.read_text()))
    found = instances(rendered)
    print(f"checking {len(expected)} devices in the schematic")
    assert sorted(found) == sorted(name[1:] for name in expected)
    for name, (_, model, sizes) in expected.items():
        symbol, properties = found[name[1:]]
        assert symbol == f"sky130_fd_pr/{model}", name
        assert properties["model"] == model, name
        for key, value in sizes.items():
            # Read an absent nf, mult or MF as 1, the symbol default
            key = {"m": "MF" if model == CAP else "mult"}.get(key, key)
            assert float(properties.get(key, 1)) == pytest.approx(value), f"{name} {key}"


def test_netlist(rendered):
    # Netlist the rendered schematic as make schematic does
    folder = rendered.parent
    print(f"netlisting {rendered.name} with xschem")
    netlist(rendered)
    expected = expected_devices(tomllib.loads(SIZES.read_text()))
    check_netlist(folder / "beta_bias.spice", ["beta_bias", "VDD", "VSS", "pbias", "nbias", "vhigh", "vlow"], expected)

    # Simulate the netlist against the sizing targets, a second calculation of I_B and the thresholds
    print("simulating the schematic netlist at tt against the sizing targets")
    cell = tomllib.loads(SIZES.read_text())["beta_bias"]
    faults, measured = celltest.run(folder / "beta_bias.spice", spec.load(ROOT / "signoff/relax_osc.limits.toml"),
                                    folder / "celltest", corners=("tt",))
    assert faults == []
    assert measured["tt"]["ib_na"] == pytest.approx(cell["i_b_na"], rel=0.03)
    assert measured["tt"]["vhigh"] == pytest.approx(cell["vhigh"], rel=0.03)
    assert measured["tt"]["vlow"] == pytest.approx(cell["vlow"], rel=0.03)


def test_missing_sizes_file(tmp_path):
    missing = tmp_path / "absent.toml"
    print("rendering from a missing sizes file")
    result = render("--sizes", missing, "--output-dir", tmp_path)
    assert result.returncode != 0
    assert f"{missing}: the sizes file is missing" in result.stderr
    assert not (tmp_path / "beta_bias.sch").exists()


def test_bad_toml(tmp_path):
    garbled = tmp_path / "sizes.toml"
    garbled.write_text("[beta_bias.mirror\nw = 2.0\n")
    print("rendering from a sizes file that is not TOML")
    result = render("--sizes", garbled, "--output-dir", tmp_path)
    assert result.returncode != 0
    assert f"{garbled}: not valid TOML" in result.stderr
    assert not (tmp_path / "beta_bias.sch").exists()


@pytest.mark.parametrize("table, key", [("mirror", "l"), ("startup_pullup", "count"), ("decap", "w")])
def test_missing_key(tmp_path, table, key):
    # Drop one key from its table in a copy of the sizes
    text, section = [], None
    for line in SIZES.read_text().splitlines():
        if line.startswith("["):
            section = line.strip("[]")
        if not (section == f"beta_bias.{table}" and line.split("=")[0].strip() == key):
            text.append(line)
    sizes = tmp_path / "sizes.toml"
    sizes.write_text("\n".join(text) + "\n")
    assert key not in tomllib.loads(sizes.read_text())["beta_bias"][table]

    print(f"rendering without beta_bias.{table}.{key}")
    result = render("--sizes", sizes, "--output-dir", tmp_path)
    assert result.returncode != 0
    assert str(sizes) in result.stderr
    assert re.search(rf"beta_bias\.{table}\b.*\b{key}\b", result.stderr), result.stderr
    assert not (tmp_path / "beta_bias.sch").exists()


def test_missing_cell(tmp_path):
    sizes = tmp_path / "sizes.toml"
    sizes.write_text("[other]\nw = 1.0\n")
    print("rendering without a beta_bias table")
    result = render("--sizes", sizes, "--output-dir", tmp_path)
    assert result.returncode != 0
    assert f"{sizes}: no [beta_bias] section" in result.stderr


def test_key_outside_the_checked_set():
    # Render a template that reads a size the sizes loader does not require
    environment = jinja2.Environment(undefined=missing_key_type("beta_bias"))
    table = SizeTable("beta_bias", {"mirror": {"w": 2.0}})
    print("rendering a template that reads beta_bias.mirror.q")
    with pytest.raises(jinja2.UndefinedError, match=r"missing key beta_bias\.mirror\.q"):
        environment.from_string("{{ mirror.w }} {{ mirror.q }}").render(table._values)
    with pytest.raises(jinja2.UndefinedError, match=r"missing key beta_bias\.pair"):
        environment.from_string("{{ pair.w }}").render(table._values)


def test_netlist_without_xschem(rendered, monkeypatch, tmp_path):
    from abiwake.errors import ToolError
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ToolError, match="xschem is not on the PATH"):
        netlist(rendered)


def part(pins, model, size, w="w"):
    """One expected single-finger device of a size table with w and l."""
    return (pins, model, {"W": size[w], "L": size["l"], "nf": 1, "m": 1})


# Comparator

def expected_comparator(sizes):
    """Devices of the comparator as (pins, model, sizes) keyed by netlist name, and the order of its two rows."""
    cell = sizes["comparator"]
    devices = {}

    def mos(name, model, pins, size):
        devices[name] = part(pins, model, size)

    for index in range(1, cell["tail"]["count"] + 1):
        mos(f"XMT{index}", PFET, ("tail", "pbias", "VDD", "VDD"), cell["tail"])
    count = cell["pair"]["count"]
    for index in range(1, count + 1):
        mos(f"XMPA{index}", PFET, ("mirror", "inp", "tail", "tail"), cell["pair"])
        mos(f"XMPB{index}", PFET, ("first", "inn", "tail", "tail"), cell["pair"])
        mos(f"XMNA{index}", NFET, ("mirror", "mirror", "VSS", "VSS"), cell["load"])
        mos(f"XMNB{index}", NFET, ("first", "mirror", "VSS", "VSS"), cell["load"])
    for index in (1, 2):
        mos(f"XMPD{index}", PFET, ("tail",) * 4, cell["pair"])
        mos(f"XMND{index}", NFET, ("VSS",) * 4, cell["load"])
    for index in range(1, cell["second_source"]["count"] + 1):
        mos(f"XMPS{index}", PFET, ("second", "pbias", "VDD", "VDD"), cell["second_source"])
    mos("XMNS", NFET, ("second", "first", "VSS", "VSS"), cell["second"])
    inverter = cell["inverter"]
    mos("XMPI", PFET, ("out", "second", "VDD", "VDD"), {"w": inverter["wp"], "l": inverter["l"]})
    mos("XMNI", NFET, ("out", "second", "VSS", "VSS"), {"w": inverter["wn"], "l": inverter["l"]})
    return devices


def test_comparator_netlist(tmp_path):
    print("rendering and netlisting the comparator")
    result = subprocess.run([sys.executable, "-m", "abiwake.schematic", "comparator", "--output-dir", str(tmp_path),
                             "--netlist"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    expected = expected_comparator(tomllib.loads(SIZES.read_text()))
    check_netlist(tmp_path / "comparator.spice", ["comparator", "VDD", "VSS", "pbias", "inp", "inn", "out"], expected)

    # Check the rows read dummy, A, B, B, A, dummy from left to right
    print("checking the common-centroid order of the pair and the load")
    placed = {}
    for line in (tmp_path / "comparator.sch").read_text().splitlines():
        match = re.match(r"C \{sky130_fd_pr/\S+\.sym\} (\S+) (\S+) .*name=(\S+)", line)
        if match:
            placed[match[3]] = (float(match[2]), float(match[1]))
    for prefix in ("MP", "MN"):
        row = [name for name in placed if re.fullmatch(prefix + r"[ABD]\d", name)]
        order = "".join(name[2] for name in sorted(row, key=lambda name: placed[name][1]))
        assert order == "DABBAD", (prefix, order)


def netlist_cells(tmp_path, *cells):
    print(f"rendering and netlisting {', '.join(cells)}")
    result = subprocess.run([sys.executable, "-m", "abiwake.schematic", *cells, "--output-dir", str(tmp_path),
                             "--netlist"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return tomllib.loads(SIZES.read_text())


def test_timing_ramp_netlist(tmp_path):
    sizes = netlist_cells(tmp_path, "timing_ramp")
    cell = sizes["timing_ramp"]
    expected = {}

    def mos(name, model, pins, size):
        expected[name] = part(pins, model, size)

    for index in range(1, cell["source"]["count"] + 1):
        mos(f"XMPS{index}", PFET, ("up", "pbias", "VDD", "VDD"), cell["source"])
    mos("XMPP", PFET, ("ramp", "qb", "up", "VDD"), cell["steer"])
    mos("XMPR", PFET, ("dump", "VSS", "up", "VDD"), cell["steer"])
    mos("XMND", NFET, ("dump", "qb", "VSS", "VSS"), cell["dump"])
    for index in range(1, cell["sink"]["count"] + 1):
        mos(f"XMNK{index}", NFET, ("ramp", "nbias", "VSS", "VSS"), cell["sink"])
    expected["XCT"] = (("ramp", "VSS"), CAP, {"W": cell["cap"]["w"], "L": cell["cap"]["l"], "m": 1})
    check_netlist(tmp_path / "timing_ramp.spice", ["timing_ramp", "VDD", "VSS", "pbias", "nbias", "qb", "ramp"],
                  expected)

    # Check the copies are the bias cell's own units, twice as many in the source as in the sink
    bias = sizes["beta_bias"]
    assert (cell["source"]["w"], cell["source"]["l"]) == (bias["mirror"]["w"], bias["mirror"]["l"])
    assert (cell["sink"]["w"], cell["sink"]["l"]) == (bias["pair"]["w"], bias["pair"]["l"])
    assert cell["source"]["count"] == 2 * cell["sink"]["count"]


def test_sr_latch_netlist(tmp_path):
    cell = netlist_cells(tmp_path, "sr_latch")["sr_latch"]
    expected = {}

    def mos(name, model, pins, w, l):
        expected[name] = (pins, model, {"W": w, "L": l, "nf": 1, "m": 1})

    p, n = cell["nor_p"], cell["nor_n"]
    for tag, out, latch_input, back, middle in (("Q", "q", "reset", "qb", "nq"), ("B", "qb", "set", "q", "nb")):
        mos(f"XMP{tag}A", PFET, (middle, latch_input, "VDD", "VDD"), p["w"], p["l"])
        mos(f"XMP{tag}B", PFET, (out, back, middle, "VDD"), p["w"], p["l"])
        mos(f"XMN{tag}A", NFET, (out, latch_input, "VSS", "VSS"), n["w"], n["l"])
        mos(f"XMN{tag}B", NFET, (out, back, "VSS", "VSS"), n["w"], n["l"])
    for index, (stage, source, drain) in enumerate(((cell["buffer_first"], "q", "clkb"),
                                                    (cell["buffer_second"], "clkb", "CLK")), 1):
        mos(f"XMPC{index}", PFET, (drain, source, "VDD", "VDD"), stage["wp"], stage["l"])
        mos(f"XMNC{index}", NFET, (drain, source, "VSS", "VSS"), stage["wn"], stage["l"])
    check_netlist(tmp_path / "sr_latch.spice", ["sr_latch", "VDD", "VSS", "set", "reset", "q", "qb", "CLK"], expected)


def test_relax_osc_netlist(tmp_path):
    netlist_cells(tmp_path, "beta_bias", "comparator", "timing_ramp", "sr_latch", "relax_osc")
    text = (tmp_path / "relax_osc.spice").read_text()
    assert "sym_path" not in text and str(tmp_path) not in text

    # Read the top subcircuit
    lines = text.split(".subckt relax_osc ", 1)[1].split(".ends", 1)[0].splitlines()
    assert lines[0].split() == ["VDD", "VSS", "CLK"]
    placed = {words[0]: words[1:] for words in (line.split() for line in lines[1:])
              if words and not words[0].startswith("*")}
    assert placed == {
        "xbias": ["VDD", "VSS", "pbias", "nbias", "vhigh", "vlow", "beta_bias"],
        "xramp": ["VDD", "VSS", "pbias", "nbias", "qb", "ramp", "timing_ramp"],
        "xupper": ["VDD", "VSS", "pbias", "ramp", "vhigh", "reset", "comparator"],
        "xlower": ["VDD", "VSS", "pbias", "vlow", "ramp", "set", "comparator"],
        "xlatch": ["VDD", "VSS", "set", "reset", "q", "qb", "CLK", "sr_latch"],
    }

    # Check each placed cell is defined once below the top
    for cell in ("beta_bias", "comparator", "timing_ramp", "sr_latch"):
        assert text.count(f".subckt {cell} ") == 1, cell


def test_symbol_pins_follow_the_schematic(tmp_path):
    from abiwake import schematic

    netlist_cells(tmp_path, "sr_latch")
    pins = schematic.ports(tmp_path / "sr_latch.sch")
    assert pins == [("VDD", "inout"), ("VSS", "inout"), ("set", "in"), ("reset", "in"), ("q", "out"),
                    ("qb", "out"), ("CLK", "out")]
    boxes = re.findall(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) dir=(\S+)\}$",
                       (tmp_path / "sr_latch.sym").read_text(), re.M)
    assert [(name, direction) for *_, name, direction in boxes] == pins

    # Check each box is centred on the pin end the top template labels
    for x1, y1, x2, y2, name, _ in boxes:
        centre = ((float(x1) + float(x2)) / 2, (float(y1) + float(y2)) / 2)
        assert centre == schematic.pin_point(pins, name), name


def test_top_needs_its_cells_rendered_first(tmp_path):
    result = subprocess.run([sys.executable, "-m", "abiwake.schematic", "relax_osc", "--output-dir", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "render beta_bias before the cells that place it" in result.stderr


def test_pins_placed_twice_fail(tmp_path):
    from abiwake import schematic
    from abiwake.errors import InputError

    path = tmp_path / "twice.sch"
    path.write_text("C {ipin.sym} 0 0 0 0 {name=p1 lab=a}\nC {opin.sym} 0 40 0 0 {name=p2 lab=a}\n")
    with pytest.raises(InputError, match="placed twice"):
        schematic.ports(path)
    path.write_text("C {res.sym} 0 0 0 0 {name=r1}\n")
    with pytest.raises(InputError, match="no pins"):
        schematic.ports(path)
