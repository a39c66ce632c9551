"""The bench copies of the product levels (benches/probed.sp) against the levels in spice/."""

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "levels"
LEVELS = ("opamp_fd", "a1_load", "tow_thomas", "lofcal_path")

# element letters that have no place in a product subcircuit (plain capacitors are wire loads)
IDEAL = set("vieghfblr")


class Mismatch(Exception):
    pass


def subcircuits(path):
    """{name: (ports, [element tokens])} of a SPICE file, continuation lines joined, comments dropped."""
    lines = []
    for raw in Path(path).read_text().lower().splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise Mismatch(f"{path}: a continuation with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    found = {}
    current = None
    for line in lines:
        tokens = line.split()
        if tokens[0] == ".subckt":
            if current is not None:
                raise Mismatch(f"{path}: .subckt {tokens[1]} inside {current[0]}")
            current = (tokens[1], tokens[2:], [])
        elif tokens[0] == ".ends":
            if current is None:
                raise Mismatch(f"{path}: .ends outside a subcircuit")
            name, ports, elements = current
            if name in found:
                raise Mismatch(f"{path}: {name} is defined twice")
            found[name] = (ports, elements)
            current = None
        elif current is not None:
            current[2].append(tokens)
    if current is not None:
        raise Mismatch(f"{path}: {current[0]} has no .ends")
    return found


def is_probe(tokens):
    """A 0 V or 0 A source between two nodes, whatever its acmag; the bench alters that."""
    return tokens[0][0] in "vi" and len(tokens) >= 4 and tokens[3:] in (["0"], ["dc", "0"])


def nets(ports, elements):
    """Every node name the subcircuit uses. X lines end in their subcircuit, M/C/V/I have fixed node counts."""
    found = set(ports)
    for tokens in elements:
        kind = tokens[0][0]
        if kind == "x":
            nodes = [t for t in tokens[1:] if "=" not in t][:-1]
        elif kind == "m":
            nodes = tokens[1:5]
        else:
            nodes = tokens[1:3]
        found.update(nodes)
    return found


def strip_probes(copy, product):
    """The copy's elements with its probes removed and each probed net named as in the product."""
    ports, elements = copy
    product_nets = nets(*product)
    rename = {}
    kept = []
    for tokens in elements:
        if not is_probe(tokens):
            if tokens[0][0] in "vi":
                raise Mismatch(f"{tokens[0]} is a source with a value, not a probe")
            kept.append(tokens)
            continue
        if tokens[0][0] == "i":
            continue
        a, b = tokens[1], tokens[2]
        inside = [node for node in (a, b) if node in product_nets]
        if len(inside) != 1:
            raise Mismatch(f"{tokens[0]} joins {a} and {b}, and exactly one of them must be a net of the product")
        rename[b if inside[0] == a else a] = inside[0]
    renamed = []
    for tokens in kept:
        renamed.append([tokens[0]] + [rename.get(token, token) for token in tokens[1:]])
    return ports, renamed


def compare(copy_file, product_files, names):
    """Raise Mismatch where a copy in copy_file differs from its product level apart from probes."""
    copies = subcircuits(copy_file)
    products = {}
    for path in product_files:
        products.update(subcircuits(path))
    for name in names:
        if name not in copies:
            raise Mismatch(f"no bench copy of {name}")
        if name not in products:
            raise Mismatch(f"no product level {name}")
        product_ports, product_elements = products[name]
        ideal = [tokens[0] for tokens in product_elements if tokens[0][0] in IDEAL]
        if ideal:
            raise Mismatch(f"{name} holds ideal elements {', '.join(ideal)}")
        ports, elements = strip_probes(copies[name], products[name])
        if ports != product_ports:
            raise Mismatch(f"{name}: ports {' '.join(ports)} against {' '.join(product_ports)}")
        if sorted(elements) != sorted(product_elements):
            extra = [" ".join(t) for t in elements if t not in product_elements]
            missing = [" ".join(t) for t in product_elements if t not in elements]
            raise Mismatch(f"{name}: only in the copy {extra}, only in the product {missing}")
    extra = sorted(set(copies) - set(names))
    if extra:
        raise Mismatch(f"bench copies of no listed level: {', '.join(extra)}")


def test_bench_copies_equal_their_levels():
    compare(ROOT / "benches" / "probed.sp", [ROOT / "spice" / f"{name}.sp" for name in LEVELS], LEVELS)


def test_no_ideal_element_in_any_product_subcircuit():
    for path in sorted((ROOT / "spice").glob("*.sp")):
        for name, (ports, elements) in subcircuits(path).items():
            ideal = [tokens[0] for tokens in elements if tokens[0][0] in IDEAL]
            assert not ideal, f"{path.name}: {name} holds {ideal}"


# the comparison itself, on small levels written for it

def test_a_copy_with_probes_only_passes():
    compare(CASES / "copy_equal.sp", [CASES / "product.sp"], ["stage"])


@pytest.mark.parametrize("case", ["copy_value.sp", "copy_extra.sp", "copy_missing.sp", "copy_short.sp",
                                  "copy_source.sp", "copy_ports.sp", "copy_garbled.sp"])
def test_a_differing_copy_fails(case):
    with pytest.raises(Mismatch):
        compare(CASES / case, [CASES / "product.sp"], ["stage"])


def test_a_product_with_a_probe_fails():
    with pytest.raises(Mismatch):
        compare(CASES / "copy_equal.sp", [CASES / "product_probed.sp"], ["stage"])


def test_a_missing_copy_fails():
    with pytest.raises(Mismatch):
        compare(CASES / "copy_equal.sp", [CASES / "product.sp"], ["stage", "other"])
