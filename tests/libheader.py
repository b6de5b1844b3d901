"""What a Liberty file's header says of its corner, against spec.yaml: one reader for the
spec test (test_01) and the independent bench (test_19)."""
from pathlib import Path

from egret import spec
from egret.char import libparse


def read(path):
    """The header facts of one Liberty file, and its file name's corner."""
    g = libparse.read(path)
    oc = g.one("operating_conditions")
    inputs = {f"{c.args[0]}/{p.args[0]}": float(p.attrs.get("max_transition", "nan"))
              for c in g.find("cell") for p in c.find("pin") if p.attrs.get("direction") == "input"}
    return {
        "file corner": Path(path).stem.split("__")[-1],
        "library": g.args[0],
        "nom_voltage": float(g.attrs["nom_voltage"]),
        "nom_temperature": float(g.attrs["nom_temperature"]),
        "default_operating_conditions": g.attrs["default_operating_conditions"],
        "operating_conditions": (oc.args[0], float(oc.attrs["voltage"]), float(oc.attrs["temperature"])),
        "voltage_map": {a[0]: float(a[1]) for k, a in g.complex if k == "voltage_map"},
        "default_max_transition": float(g.attrs["default_max_transition"]),
        "input max_transition": inputs,
    }


def want(cell, corner):
    c = spec.corners()[corner]
    vdd, temp = float(c["vdd"]), float(c["temp"])
    mt = float(spec.load()["liberty"]["max_transition"])
    return {
        "file corner": corner,
        "library": f"{cell.name}__{corner}",
        "nom_voltage": vdd,
        "nom_temperature": temp,
        "default_operating_conditions": corner,
        "operating_conditions": (corner, vdd, temp),
        "voltage_map": {"VPWR": vdd, "VPB": vdd, "VGND": 0.0, "VNB": 0.0},
        "default_max_transition": mt,
        "input max_transition": {f"{cell.name}/{p}": mt for p in cell.inputs},
    }


def problems(path, cell, corner):
    """[(fact, in the file, in the spec)] where the header does not state spec.yaml's corner."""
    got, w = read(path), want(cell, corner)
    return [(k, got.get(k), w.get(k)) for k in sorted(set(got) | set(w)) if got.get(k) != w.get(k)]
