import os
import re
import shutil
import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"
ERROR_LINE = re.compile(r"error|unknown model|could not|couldn.t|cannot|not available", re.IGNORECASE)


class NgspiceError(RuntimeError):
    pass


def kit_root():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise NgspiceError("PDK_ROOT is not set")
    root = Path(pdk_root) / KIT
    if not root.is_dir():
        raise NgspiceError(f"no {KIT} kit under {pdk_root}")
    return root


def corner_lib(corner):
    lib = kit_root() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    if not lib.is_file():
        raise NgspiceError(f"missing model library {lib}")
    return f".lib {lib} mos_{corner}"


def fresh_folder(folder):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(kit_root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    return folder


def run_deck(folder, deck_text, deck_name="deck.cir"):
    folder = fresh_folder(folder)
    (folder / deck_name).write_text(deck_text)

    # the kit's .spiceinit finds its OSDI models through $PDK, which may name another kit here
    environment = dict(os.environ, PDK=KIT)
    result = subprocess.run(
        ["ngspice", "-b", deck_name],
        cwd=folder,
        env=environment,
        capture_output=True,
        text=True,
    )
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)

    # fail on an exit code or any error line
    bad_lines = [line for line in (result.stdout + result.stderr).splitlines() if ERROR_LINE.search(line)]
    if result.returncode != 0 or bad_lines:
        shown = "\n".join(bad_lines[:10]) or "(no error line)"
        raise NgspiceError(f"ngspice failed in {folder} with exit code {result.returncode}:\n{shown}")
    return result.stdout
