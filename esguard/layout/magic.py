import os
import shutil
import subprocess
from pathlib import Path

from esguard.errors import InputError


def magicrc():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise InputError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not path.is_file():
        raise InputError(f"{path}: the kit's magicrc is missing")
    return path


def device_script(specs, template):
    devices = template["devices"]
    lines = ["if {[catch {"]
    for spec in specs:
        side = devices[f"{spec.kind}_gate_contact"]
        top, bottom = (1, 0) if side == "top" else (0, 1)
        params = (f"w {spec.w:.3f} l {devices['length']:.3f} nf {spec.nf} topc {top} botc {bottom} "
                  f"{devices['generator']}")
        lines += [
            f"  load {spec.key} -silent",
            "  box 0 0 0 0",
            f"  magic::gencell sg13g2::{spec.type} dev {params}",
            f"  gds write {spec.key}.gds",
        ]
    lines += [
        "} err]} {",
        '  puts stderr "esguard: device generation failed: $err"',
        "  exit 3",
        "}",
        "quit -noprompt",
        "",
    ]
    return "\n".join(lines)


def generate_devices(specs, template, run_dir):
    """Writes one GDS per distinct device spec into run_dir and returns their paths by key."""
    unique = {}
    for spec in specs:
        unique.setdefault(spec.key, spec)
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    if not unique:
        return {}
    magic = shutil.which("magic")
    if magic is None:
        raise InputError("magic is not on PATH")
    script = run_dir / "devices.tcl"
    script.write_text(device_script(unique.values(), template))
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(magicrc()), script.name]
    try:
        result = subprocess.run(command, cwd=run_dir, stdin=subprocess.DEVNULL, capture_output=True,
                                text=True, timeout=300)
    except subprocess.TimeoutExpired:
        raise InputError(f"magic did not finish within 300 s (script {script})") from None
    (run_dir / "magic.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = (result.stderr.strip().splitlines() or ["no message"])[-1]
        raise InputError(f"magic exited with {result.returncode}: {tail} (log {run_dir / 'magic.log'})")
    paths = {}
    for key in unique:
        path = run_dir / f"{key}.gds"
        if not path.is_file() or path.stat().st_size == 0:
            raise InputError(f"magic wrote no GDS for device {key} (log {run_dir / 'magic.log'})")
        paths[key] = path
    return paths
