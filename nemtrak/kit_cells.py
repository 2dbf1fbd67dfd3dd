"""Kit cells extracted from their layouts"""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

KIT_CELL = re.compile(r"\bsky130_fd_sc_hd__\w+")
LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd"
RCFILE = "sky130A/libs.tech/magic/sky130A.magicrc"


class ExtractionError(RuntimeError):
    pass


def used_cells(texts):
    """Kit cell names used in the given texts, sorted"""
    found = set()
    for text in texts:
        found.update(KIT_CELL.findall(text))
    return sorted(found)


def subcircuits(text):
    """{name: (ports, body lines)} of every .subckt in a netlist"""
    found = {}
    current = None
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            if len(words) < 2:
                raise ExtractionError(f"unnamed .subckt: {line}")
            current = words[1]
            found[current] = (words[2:], [])
        elif words[0].lower().startswith(".ends"):
            current = None
        elif current is not None:
            found[current][1].append(line.strip())
    return found


def devices(body):
    """(model, w, l) of each transistor line, sorted, in um"""
    listed = []
    for line in body:
        words = line.split()
        if words[0][0].lower() not in "xm":
            continue
        model = next((word for word in words[1:] if word.startswith("sky130_fd_pr__")), None)
        if model is None:
            continue
        values = dict(word.lower().split("=", 1) for word in words if "=" in word)
        listed.append((model, round(micrometres(values["w"]), 4),
                       round(micrometres(values["l"]), 4)))
    return sorted(listed)


def micrometres(word):
    """A kit netlist's size (650000u, 0.65) in um"""
    if word.endswith("u"):
        return float(word[:-1]) * 1e-6
    return float(word)


def cleaned(text, name):
    """Magic's netlist of one cell, with plain node names and no comments"""
    lines = []
    for line in text.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        line = re.sub(r"\s*\$.*$", "", line)
        # ngspice's vector names drop what follows a '#'
        line = line.replace("#", "_h")
        lines.append(line)
    if not lines or not lines[0].startswith(f".subckt {name} ") or not lines[-1].startswith(".ends"):
        raise ExtractionError(f"Magic wrote no whole .subckt {name}")
    return "\n".join(lines) + "\n"


def compare(name, extracted, plain):
    """Fail unless the extracted cell has the kit netlist's ports, in order, and its devices"""
    ports, body = subcircuits(extracted)[name]
    kit_ports, kit_body = plain
    if ports != kit_ports:
        raise ExtractionError(f"{name}: ports {' '.join(ports)} against the kit's {' '.join(kit_ports)}")
    if devices(body) != devices(kit_body):
        raise ExtractionError(f"{name}: extracted devices differ from the kit netlist's")
    if not any(line.split()[0][0].upper() == "C" for line in body):
        raise ExtractionError(f"{name}: no capacitance was extracted")


def magic_script(names, folder):
    lines = []
    for name in names:
        lines += [
            f"load {name}",
            "extract do local",
            "extract do capacitance",
            "extract do coupling",
            "extract no resistance",
            "extract all",
            "ext2spice subcircuit top on",
            "ext2spice hierarchy off",
            "ext2spice cthresh 0",
            "ext2spice format ngspice",
            "ext2spice scale off",
            f"ext2spice -o {folder / (name + '.raw.spice')}",
        ]
    return "\n".join(lines + ["quit -noprompt"]) + "\n"


def extract(names, folder, pdk_root):
    """Extract each cell's layout with Magic (capacitance and junction areas, no resistance)
    and return {name: netlist text}"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    plain = subcircuits(Path(pdk_root, LIBRARY, "spice", "sky130_fd_sc_hd.spice").read_text())
    missing = [name for name in names if name not in plain]
    if missing:
        raise ExtractionError("not in the kit: " + ", ".join(missing))
    with tempfile.TemporaryDirectory() as work:
        script = Path(work) / "extract.tcl"
        script.write_text(magic_script(names, Path(work)))
        done = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(Path(pdk_root, RCFILE)), str(script)],
            cwd=work, stdin=subprocess.DEVNULL, capture_output=True, text=True,
            env=dict(os.environ, PDK_ROOT=str(pdk_root)))
        (folder / "magic.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise ExtractionError(f"magic exited {done.returncode}, see {folder / 'magic.log'}")
        found = {}
        for name in names:
            raw = Path(work) / f"{name}.raw.spice"
            if not raw.is_file():
                raise ExtractionError(f"Magic wrote no netlist of {name}, see {folder / 'magic.log'}")
            found[name] = cleaned(raw.read_text(), name)
            compare(name, found[name], plain[name])
    return found


def with_cells(netlist, folder):
    """The netlist followed by the extracted kit cells that it uses"""
    names = used_cells([netlist])
    texts = []
    for name in names:
        path = Path(folder) / f"{name}.spice"
        if not path.is_file():
            raise ExtractionError(f"no extracted netlist of {name} in {folder}")
        texts.append(path.read_text())
    if not texts:
        return netlist
    return netlist.rstrip("\n") + "\n\n* Kit cells extracted from their layouts\n" + "\n".join(texts)


def main():
    parser = argparse.ArgumentParser(description="extract the kit cells that the given files use")
    parser.add_argument("--out", required=True)
    parser.add_argument("files", nargs="+")
    args = parser.parse_args()
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    try:
        names = used_cells(Path(path).read_text() for path in args.files)
        if not names:
            raise ExtractionError("the files use no kit cell")
        print(f"extracting {len(names)} kit cells", flush=True)
        found = extract(names, args.out, pdk_root)
    except (ExtractionError, OSError) as error:
        sys.exit(f"kit cell extraction failed: {error}")
    for name, text in found.items():
        Path(args.out, f"{name}.spice").write_text(text)
    Path(args.out, "cells.spice").write_text("".join(found[name] for name in names))


if __name__ == "__main__":
    main()
