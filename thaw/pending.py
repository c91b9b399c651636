# Pending list

from __future__ import annotations

import re
import tomllib
from pathlib import Path

from thaw import ROOT, profile

PENDING = ROOT / "signoff" / "pending"
CONFIGURATIONS = ROOT / "signoff"


def pending_rows(path: Path = PENDING) -> dict[str, str]:
    rows = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if line.strip() and not line.lstrip().startswith("#"):
            parts = line.split(None, 1)
            if len(parts) < 2:
                raise ValueError(f"{path}:{number}: pending row {parts[0]} gives no reason")
            rows[parts[0]] = parts[1].strip()
    return rows


def profile_rows(mission: profile.Profile, path: Path = PENDING) -> dict[str, str]:
    """The thaw-profile: rows of signoff/pending that name this profile's file, one sentence each."""
    found = mission.path.resolve()
    name = str(found.relative_to(ROOT)) if found.is_relative_to(ROOT) else str(found)
    return {key: reason for key, reason in pending_rows(path).items()
            if key.startswith("thaw-profile:") and re.search(rf"(?<![\w./]){re.escape(name)}(?![\w/])", reason)}


def caveats(mission: profile.Profile) -> list[str]:
    """The line that every output carrying the profile's shifts gives for each of its open items."""
    return [f"Open item {key}: {reason}" for key, reason in profile_rows(mission).items()]


def left_out_rows(name: str, folder: Path = CONFIGURATIONS) -> list[str]:
    """Rows that a point left out of the written set needs: one per signoff configuration that holds it as a
    corner, keyed by the configuration's name, or thaw's own where none does."""
    rows = []
    for path in sorted(Path(folder).glob("*.toml")):
        try:
            config = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise ValueError(f"{path}: cannot read the signoff configuration: {error}") from None
        if any(corner.get("name") == name for corner in config.get("corner", [])):
            rows.append(f"{config.get('name', path.stem)}:liberty:{name}/present")
    return rows or [f"thaw:liberty:{name}/present"]
