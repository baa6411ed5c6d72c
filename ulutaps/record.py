"""Rows, limits and figures of a signoff run, read for the generated records under doc/."""

import csv
import json
import tomllib
from pathlib import Path


class ReportError(Exception):
    """A run or configuration that cannot give the record."""


# CONFIGURATION

def read_config(path):
    """Corners in their order and rows by name, from a configuration."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no configuration")
    try:
        config = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ReportError(f"{path}: {error}") from None
    corners = config.get("corner", [])
    rows = config.get("spec", [])
    if not corners or not rows:
        raise ReportError(f"{path}: no corners or no rows")
    for row in rows:
        if "name" not in row or "figure" not in row or ("min" not in row and "max" not in row):
            raise ReportError(f"{path}: a row lacks its name, figure or bound: {row}")
    return corners, {row["name"]: row for row in rows}


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"exactly {low:g}" if low == high else f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


# RUN

def read_run(folder):
    """Verdict, signoff's item for each row, and each row's value at each place it ran."""
    folder = Path(folder)
    report_path = folder / "report.json"
    values_path = folder / "spec" / "values.csv"
    if not report_path.is_file():
        raise ReportError(f"{report_path}: no report; the run did not finish")
    try:
        report = json.loads(report_path.read_text())
        verdict = report["verdict"]
        items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise ReportError(f"{report_path}: no verdict or no spec check ({error})") from None
    if not items:
        raise ReportError(f"{report_path}: the spec check has no items")

    if not values_path.is_file():
        raise ReportError(f"{values_path}: no values")
    values = {name: {} for name in items}
    with values_path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ReportError(f"{values_path}: the header does not name row, where and value")
        for number, line in enumerate(reader, start=2):
            if line["row"] not in values:
                continue
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise ReportError(f"{values_path}, line {number}: not a number: {line['value']!r}") from None
            values[line["row"]][line["where"]] = value
    return verdict, items, values


def join(runs, rows):
    """Each row from the last run that holds it; runs are (folder, commit) in the order they were made."""
    verdicts, items, values, sources = [], {}, {}, {}
    for folder, commit in runs:
        verdict, found, figures = read_run(folder)
        verdicts.append((commit, verdict, sorted({rows[name]["figure"].split(".", 1)[0] for name in found if name in rows})))
        for name in found:
            if name in rows:
                items[name], values[name], sources[name] = found[name], figures[name], commit
    missing = [name for name in rows if name not in items]
    if missing:
        raise ReportError(f"no run holds the rows {', '.join(missing)}")
    return verdicts, items, values, sources
