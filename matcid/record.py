"""Runs one of the project's own benches through signoff sim and records its figures in doc/results/."""

import re
import subprocess
import sys
from pathlib import Path

SUMMARY = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+)(?P<at>(?: [\w.]+=[^:\s]+)*)(?P<samples> mismatch)?: (?P<rest>.*)$")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
ITEM = re.compile(r"[A-Za-z_]\w*=(?:\S+\(sigma [^\s)]+\)|\S+)|and \d+ more")
# signoff sim ends a long list of figures with "and N more" after the last one, without a comma
MORE = re.compile(r"(?<=\S) (and \d+ more)$")
ERROR = re.compile(r"\berror\b", re.IGNORECASE)
SAMPLE = re.compile(r"_sample_(\d+)$")

# a deck's run and post, or a command bench's own log
LOGS = ("run.log", "post.log", "command.log")


def summaries(output, bench):
    """{corner and settings: failure text or ''} from signoff sim's summary lines of this bench.

    The line of a set of mismatch samples is kept under its settings followed by ' mismatch'."""
    found = {}
    for line in output.splitlines():
        match = SUMMARY.match(line.strip())
        if match and match["bench"] == bench:
            where = (match["corner"] + match["at"]).strip() + (match["samples"] or "")
            items = MORE.sub(r", \1", match["rest"]).split(", ")
            printed_figures = all(ITEM.fullmatch(item) for item in items)
            found[where] = "" if printed_figures else match["rest"]
    return found


def first_error(folder):
    """The first line of a run's logs that reports an error, or ''."""
    for name in LOGS:
        path = Path(folder) / name
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                if ERROR.search(line):
                    return line.strip()
    return ""


def sample_runs(out, bench, where, failure):
    """{settings and sample: (figures, failure)} for the mismatch samples of one summary line.

    signoff sim prints one line for all samples, so a failed sample is found by the error in its own logs. Where
    the line reports a failure and no sample's logs show one, every sample is taken as failed."""
    base = where.removesuffix(" mismatch")
    parent = folder_of(out, bench, base)
    folders = sorted(parent.parent.glob(parent.name + "_sample_*"), key=lambda path: int(SAMPLE.search(path.name)[1]))
    if not folders:
        return {where: ({}, failure or "no sample folders")}
    errors = {folder: first_error(folder) if failure else "" for folder in folders}
    if failure and not any(errors.values()):
        errors = dict.fromkeys(folders, failure)
    return {f"{base} sample {SAMPLE.search(folder.name)[1]}": ({} if errors[folder] else figures(folder), errors[folder])
            for folder in folders}


def figures(folder):
    """Every 'name = number' that the run printed, as the sign-off reads them, in order."""
    values = {}
    for name in LOGS:
        path = Path(folder) / name
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                if match := FIGURE.match(line):
                    values[match[1]] = match[2]
    return values


def folder_of(out, bench, where):
    return Path(out) / "spec" / bench / re.sub(r"[^\w.-]+", "_", where.replace(" ", "_"))


def markdown(title, command, view, runs, columns=None):
    lines = [f"# {title}", "", f"Made by `{command}`, on the {view}.", ""]
    if not runs:
        lines.append("The run printed no figures.")
    if columns and runs:
        lines += ["| run | " + " | ".join(columns) + " |", "|---|" + "---|" * len(columns)]
        for where, (values, failure) in runs.items():
            if failure or not values:
                lines.append(f"| {where} | failed, {failure or 'no figures'} |" + " |" * (len(columns) - 1))
            else:
                lines.append(f"| {where} | " + " | ".join(values.get(name, "missing") for name in columns) + " |")
        return "\n".join(lines) + "\n"
    for where, (values, failure) in runs.items():
        if failure or not values:
            lines += [f"{where}: failed, {failure or 'no figures'}", ""]
            continue
        lines += [f"{where}:", "", "| figure | value |", "|---|---|"]
        lines += [f"| {name} | {value} |" for name, value in values.items()]
        lines.append("")
    return "\n".join(lines).rstrip() + "\n"


def main(argv):
    columns = None
    if len(argv) > 6 and argv[5].startswith("--columns="):
        columns = [name for name in argv[5].partition("=")[2].split(",") if name]
        argv = argv[:5] + argv[6:]
    if len(argv) < 7 or argv[5] != "--" or columns == []:
        print("usage: python3 -m matcid.record TITLE OUTPUT VIEW BENCH OUT [--columns=A,B] -- COMMAND ...", file=sys.stderr)
        return 2
    title, output, view, bench, out, command = argv[0], Path(argv[1]), argv[2], argv[3], argv[4], argv[6:]
    done = subprocess.run(command, capture_output=True, text=True)
    sys.stdout.write(done.stdout)
    sys.stderr.write(done.stderr)
    runs = {}
    for where, failure in summaries(done.stdout, bench).items():
        if where.endswith(" mismatch"):
            runs.update(sample_runs(out, bench, where, failure))
        else:
            runs[where] = ({} if failure else figures(folder_of(out, bench, where)), failure)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(markdown(title, " ".join(command), view, runs, columns))
    missing = columns and any(name not in values for values, failure in runs.values() if not failure for name in columns)
    return 1 if done.returncode or not runs or missing or any(failure or not values for values, failure in runs.values()) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
