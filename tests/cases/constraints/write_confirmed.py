# Confirmed setup and hold of one point, for the tests

import json
import sys
from pathlib import Path

# write the tables and the confirmation reads of a point from a build's summary
build, point = Path(sys.argv[1]), sys.argv[2]
entry = json.loads((build / "report" / "summary.json").read_text())
found = entry["corners"][point]["constraints"]
data = {
    "generated_by": "tests/cases/constraints/write_confirmed.py from build/example/report/summary.json of "
                    f"thaw run --ci at commit {entry['commit']}",
    "point": point,
    "related_ns": found["related_ns"],
    "constrained_ns": found["constrained_ns"],
    "tables_ns": found["tables_ns"],
    "confirmations": [item for item in found["confirmations"] if item["condition"] == "written"],
}
target = Path(__file__).with_name(f"confirmed_{point}.json")
target.write_text(json.dumps(data, indent=1) + "\n")
print(f"wrote {target}")
