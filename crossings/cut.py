"""Writes the crossings configuration cut to some of its benches, with their rows and nothing else changed."""

import argparse
import json
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "crossings" / "ulutaps_crossings.toml"


class CutError(Exception):
    """A cut that would leave a bench or a row behind without the other."""


def value(item):
    if isinstance(item, bool):
        return "true" if item else "false"
    if isinstance(item, (int, float)):
        return repr(item)
    if isinstance(item, str):
        return json.dumps(item)
    if isinstance(item, list):
        return "[" + ", ".join(value(entry) for entry in item) + "]"
    if isinstance(item, dict):
        return "{" + ", ".join(f"{key} = {value(entry)}" for key, entry in item.items()) + "}"
    raise CutError(f"cannot write {item!r}")


def table(header, entries):
    return [header] + [f"{key} = {value(entry)}" for key, entry in entries.items()] + [""]


def cut(text, benches):
    config = tomllib.loads(text)
    known = {bench["name"] for bench in config.get("bench", [])}
    unknown = sorted(set(benches) - known)
    if unknown or not benches:
        raise CutError(f"no bench named {', '.join(unknown) or 'at all'} in the configuration")

    lines = []
    for key, entry in config.items():
        if not isinstance(entry, (dict, list)) or (isinstance(entry, list) and not all(isinstance(item, dict) for item in entry)):
            lines.append(f"{key} = {value(entry)}")
    lines.append("")
    for key, entry in config.items():
        if isinstance(entry, dict):
            lines += table(f"[{key}]", entry)
    for corner in config.get("corner", []):
        lines += table("[[corner]]", corner)
    for row in config.get("spec", []):
        if row["figure"].split(".", 1)[0] in benches:
            lines += table("[[spec]]", row)
    for bench in config.get("bench", []):
        if bench["name"] in benches:
            lines += table("[[bench]]", bench)
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--output", required=True)
    options = parser.parse_args(arguments)
    try:
        text = cut(Path(options.config).read_text(), options.benches)
    except (CutError, tomllib.TOMLDecodeError, OSError) as error:
        print(f"crossings cut: {error}", file=sys.stderr)
        return 1
    Path(options.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
