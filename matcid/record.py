"""Runs one of the project's own benches through signoff sim and records its figures in doc/results/."""

import re
import subprocess
import sys
from pathlib import Path

SUMMARY = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+)(?P<at>(?: [\w.]+=[^:\s]+)*): (?P<rest>.*)$")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
ITEM = re.compile(r"[A-Za-z_]\w*=\S+|and \d+ more")


def summaries(output, bench):
    """{corner and settings: failure text or ''} from signoff sim's summary lines of this bench."""
    found = {}
    for line in output.splitlines():
        match = SUMMARY.match(line.strip())
        if match and match["bench"] == bench:
            where = (match["corner"] + match["at"]).strip()
            printed_figures = all(ITEM.fullmatch(item) for item in match["rest"].split(", "))
            found[where] = "" if printed_figures else match["rest"]
    return found


def figures(folder):
    """Every 'name = number' that the run printed, as the sign-off reads them, in order."""
    values = {}
    for name in ("run.log", "post.log"):
        path = Path(folder) / name
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                if match := FIGURE.match(line):
                    values[match[1]] = match[2]
    return values


def folder_of(out, bench, where):
    return Path(out) / "spec" / bench / re.sub(r"[^\w.-]+", "_", where.replace(" ", "_"))


def markdown(title, command, view, runs):
    lines = [f"# {title}", "", f"Made by `{command}`, on the {view}.", ""]
    if not runs:
        lines.append("The run printed no figures.")
    for where, (values, failure) in runs.items():
        if failure or not values:
            lines += [f"{where}: failed, {failure or 'no figures'}", ""]
            continue
        lines += [f"{where}:", "", "| figure | value |", "|---|---|"]
        lines += [f"| {name} | {value} |" for name, value in values.items()]
        lines.append("")
    return "\n".join(lines).rstrip() + "\n"


def main(argv):
    if len(argv) < 7 or argv[5] != "--":
        print("usage: python3 -m matcid.record TITLE OUTPUT VIEW BENCH OUT -- COMMAND ...", file=sys.stderr)
        return 2
    title, output, view, bench, out, command = argv[0], Path(argv[1]), argv[2], argv[3], argv[4], argv[6:]
    done = subprocess.run(command, capture_output=True, text=True)
    sys.stdout.write(done.stdout)
    sys.stderr.write(done.stderr)
    runs = {}
    for where, failure in summaries(done.stdout, bench).items():
        folder = folder_of(out, bench, where)
        runs[where] = ({} if failure else figures(folder), failure)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(markdown(title, " ".join(command), view, runs))
    return 1 if done.returncode or not runs or any(failure or not values for values, failure in runs.values()) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
