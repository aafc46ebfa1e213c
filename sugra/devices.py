# ------------------------------------------------------------------
# devices.py    device cells from Magic's sky130 generators
# ------------------------------------------------------------------

import os
import shutil
import subprocess
import tempfile
from pathlib import Path

from sugra import BUILD
from sugra import tech

MAGIC = Path(__file__).resolve().parent / "magic"

# ------------------------------------------------------------------
# Kinds
# ------------------------------------------------------------------

# kind: (generator, parameters in the cell name, layers the cell must hold)
KINDS = {
    "nfet_01v8": ("sky130_fd_pr__nfet_01v8", ("w", "l", "nf"),
                  (tech.DIFF, tech.POLY, tech.NSDM)),
    "pfet_01v8": ("sky130_fd_pr__pfet_01v8", ("w", "l", "nf"),
                  (tech.DIFF, tech.POLY, tech.PSDM, tech.NWELL)),
    "cap_mim_m3_1": ("sky130_fd_pr__cap_mim_m3_1", ("w", "l"),
                     (tech.CAPM, tech.MET3)),
    "res_high_po": ("sky130_fd_pr__res_high_po_{w}", ("w", "l", "nx"),
                    (tech.POLY, tech.RPM)),
    "ptap": ("tap", ("w",), (tech.TAP, tech.PSDM, tech.MET1)),
    "ntap": ("tap", ("w",), (tech.TAP, tech.NSDM, tech.NWELL, tech.MET1)),
}

DEFAULTS = {
    "nfet_01v8": {"nf": 1, "guard": 0},
    "pfet_01v8": {"nf": 1, "guard": 0},
    "cap_mim_m3_1": {},
    "res_high_po": {"w": 0.35, "nx": 1, "guard": 0},
    "ptap": {"kind": "ptap"},
    "ntap": {"kind": "ntap"},
}


# the kit draws res_high_po in these widths alone, one generator each
RES_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)


class DeviceError(RuntimeError):
    pass


def number(value):
    text = f"{float(value):.2f}".replace(".", "p")
    return text.replace("-", "m")


def whole(key, value):
    if float(value) != int(float(value)):
        raise DeviceError(f"{key} = {value} must be a whole number")
    return int(float(value))


def cell_name(kind, params):
    names = KINDS[kind][1]
    parts = [kind]
    for key in names:
        value = params[key]
        parts.append(f"{key}{number(value) if key in ('w', 'l') else whole(key, value)}")
    for key in sorted(set(params) - set(names) - {"guard", "kind"}):
        value = params[key]
        if isinstance(value, (int, float)):
            value = int(value) if float(value).is_integer() else number(value)
        parts.append(f"{key}{value}")
    return "_".join(parts)


def magicrc(kit):
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(pdk_root) / kit / "libs.tech" / "magic" / f"{kit}.magicrc"
    if not path.is_file():
        raise DeviceError(f"kit {kit} not found: no {path}")
    return path


def check_size(kind, params):
    for key, low, rule in tech.DEVICE_MINIMUM.get(kind, ()):
        if key in params and float(params[key]) < low - 1e-9:
            raise DeviceError(
                f"{kind} {key} = {params[key]} um is below the kit's minimum "
                f"of {low} um ({rule})")


# ------------------------------------------------------------------
# Generation
# ------------------------------------------------------------------

def device(kind, kit="sky130A", out=None, magic="magic", **params):
    """Return (cell name, GDS path) of one device, generating it once."""
    if kind not in KINDS:
        raise DeviceError(f"unknown device kind {kind}")
    values = dict(DEFAULTS[kind])
    values.update(params)
    for key in KINDS[kind][1]:
        if key not in values:
            raise DeviceError(f"{kind} needs {key}")
    check_size(kind, values)
    generator = KINDS[kind][0]
    if kind == "res_high_po":
        if float(values["w"]) not in RES_WIDTHS:
            raise DeviceError(f"res_high_po w = {values['w']} um is not one of the kit's "
                              f"widths {', '.join(str(w) for w in RES_WIDTHS)}")
        generator = generator.format(w=number(values["w"]))
    rc = magicrc(kit)

    name = cell_name(kind, values)
    out = Path(out) if out else BUILD / "devices" / kit
    gds = out / f"{name}.gds"
    if gds.is_file():
        return name, gds

    out.mkdir(parents=True, exist_ok=True)
    run = Path(tempfile.mkdtemp(prefix=f"{name}.", dir=out))
    script = MAGIC / ("tap.tcl" if generator == "tap" else "device.tcl")
    pairs = " ".join(f"{key} {values[key]}" for key in sorted(values))
    (run / "run.tcl").write_text(
        f"set cell {name}\n"
        f"set generator {generator}\n"
        f"set params {{{pairs}}}\n"
        f"set gds {name}.gds\n"
        f"source {script}\n")
    result = subprocess.run(
        [magic, "-dnull", "-noconsole", "-rcfile", str(rc), "run.tcl"],
        cwd=run, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (run / "magic.log").write_text(result.stdout + result.stderr)

    # a failed run keeps its folder for the log
    written = run / f"{name}.gds"
    if result.returncode != 0 or not written.is_file():
        raise DeviceError(
            f"Magic wrote no GDS for {name} (exit {result.returncode}), "
            f"log in {run / 'magic.log'}")
    os.replace(written, gds)
    shutil.rmtree(run, ignore_errors=True)
    return name, gds
