# Version, commit, profile, kit and ngspice of a run

from __future__ import annotations

import functools
import hashlib
import json
import subprocess
import tempfile
import tomllib
from importlib import metadata
from pathlib import Path

from thaw import ROOT, models, profile, sim
from thaw.errors import InputError

# a file in each profile's folder naming the profile whose outputs it holds
OWNER = "profile.txt"


@functools.cache
def version() -> str:
    try:
        return metadata.version("thaw")
    except metadata.PackageNotFoundError:
        return tomllib.loads((ROOT / "pyproject.toml").read_text())["project"]["version"]


@functools.cache
def commit() -> str:
    """The checkout's commit, marked modified when tracked files differ from it."""
    try:
        head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short=12", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown (not a git checkout)"
    return f"{head} with local changes" if changed else head


def digest(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def shown(path: Path) -> str:
    """A path inside the project relative to its root, any other in full."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


@functools.cache
def kit() -> str:
    """The kit's node and the open_pdks build and device and macro commits that made it. The kit's folder is
    left out, so that a header reads the same on every machine."""
    root = models.kit_root()
    info = root / ".config" / "nodeinfo.json"
    if not info.is_file():
        return f"{root.name} under $PDK_ROOT (no .config/nodeinfo.json, so its build is not known)"
    data = json.loads(info.read_text())
    parts = [f"open_pdks {data.get('build', {}).get('open_pdks', 'unknown')}"]
    for group, name in (("primitive", "sky130_fd_pr"), ("memory", "sky130_sram_macros")):
        parts.append(f"{name} {str(data.get('reference', {}).get(name) or data.get(group, {}).get(name))[:12]}")
    return f"{data.get('node', root.name)} under $PDK_ROOT ({', '.join(parts)})"


def header_lines(mission: profile.Profile, command: str = "") -> list[str]:
    """What made an output: thaw, the profile, the kit, the simulator and the command that ran."""
    lines = [
        f"thaw {version()}, commit {commit()}",
        f"Profile {shown(mission.path)}, SHA-256 {digest(mission.path)}",
        f"Kit {kit()}",
        f"Simulator {sim.ngspice_version().split(' : ')[0]}",
    ]
    return lines + ([f"Written by {command}"] if command else [])


def folder_of(build: Path, mission_path: Path) -> Path:
    """Each profile writes under a folder of its own, named by the profile's file."""
    return Path(build) / Path(mission_path).stem


def check_folder(folder: Path, mission_path: Path) -> None:
    """Refuse a folder that holds another profile's outputs, before anything is written."""
    owner = folder / OWNER
    if folder.exists() and not folder.is_dir():
        raise InputError(mission_path, "--build", f"{folder} is not a folder")
    if owner.is_file():
        found = owner.read_text().strip()
        if found != str(Path(mission_path).resolve()):
            raise InputError(mission_path, "--build", f"{folder} holds the outputs of {found}; rename this profile "
                                                      f"or give another --build")


def check_writable(build: Path, folder: Path) -> None:
    """Refuse a build folder that cannot be made or written, before anything is written.

    Writing is tried with a temporary file, which leaves nothing behind, because permission bits do not stop
    root and a read-only file system shows only on a write."""
    build, folder = Path(build), Path(folder)
    if build.exists() and not build.is_dir():
        raise InputError("command line", "--build", f"{build} is a file, not a folder")
    existing = folder
    while not existing.exists() and existing != existing.parent:
        existing = existing.parent
    if not existing.is_dir():
        raise InputError("command line", "--build", f"{folder} cannot be made, because {existing} is a file")
    try:
        with tempfile.TemporaryFile(dir=existing):
            pass
    except OSError as error:
        problem = "cannot be written" if existing == folder else f"cannot be made in {existing}"
        raise InputError("command line", "--build", f"{folder} {problem} ({error.strerror})") from None


def claim_folder(folder: Path, mission_path: Path) -> None:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / OWNER).write_text(f"{Path(mission_path).resolve()}\n")
