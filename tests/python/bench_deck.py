"""Running bench decks on stand-in cells"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import bench_post  # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SPICEINIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
BUILT = ROOT / "build" / "primitives"


class BenchError(Exception):
    pass


def parse_figures(text, names):
    """Return the figures printed once each under the given names, with the posts' own reader.

    Unlike a post, this takes a log whose operating point was not solved, so that a post can be
    run on it.
    """
    if re.search(r"(?im)^\s*error\b", text):
        raise BenchError("ngspice reported an error")
    try:
        return dict(zip(names, bench_post.read_values(text, names)))
    except bench_post.PostError as error:
        raise BenchError(str(error)) from None


def deck_includes(deck_text):
    """Return the files that a deck includes, in its order."""
    return re.findall(r"(?im)^\.inc\w*\s+['\"]?([^'\"\s]+)", deck_text)


def dut_include(deck_text):
    names = deck_includes(deck_text)
    if len(names) != 1:
        raise BenchError(f"the deck includes {len(names)} files, one stand-in expected")
    return names[0]


def run_ngspice(folder, deck_name):
    environment = os.environ | {"PDK": "ihp-sg13g2", "PDK_ROOT": str(PDK_ROOT)}
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=60)
    text = result.stdout + result.stderr
    (folder / "run.log").write_text(text)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}: {text.strip()[-300:]}")
    return text


def run_deck(folder, deck, stand_in, figures, probes=()):
    """Run a deck with stand-ins where it includes its cells, and return its folder and figures.

    stand_in is one file for a deck that includes one cell, or a mapping from cell name to file for
    a deck that includes several; a cell that the mapping leaves out is taken from Babka's own
    netlist under build/primitives. None leaves every include unwritten.
    """
    bench_folder = folder / "benches"
    bench_folder.mkdir()
    deck_text = deck.read_text()

    # Print operating-point values right after the op
    if probes:
        lines = "".join(f"let {name} = {value}\nprint {name}\n" for name, value in probes)
        deck_text, count = re.subn(r"(?m)^op$", lambda match: "op\n" + lines, deck_text, count=1)
        if count != 1:
            raise BenchError("the deck has no op line")
    (bench_folder / deck.name).write_text(deck_text)

    # Write each stand-in at its include path
    if stand_in is not None:
        if isinstance(stand_in, Path):
            sources = {dut_include(deck_text): stand_in}
        else:
            sources = {}
            for include in deck_includes(deck_text):
                cell = Path(include).stem
                sources[include] = stand_in.get(cell, BUILT / f"{cell}.spice")
            unknown = set(stand_in) - {Path(include).stem for include in sources}
            if unknown:
                raise BenchError(f"the deck does not include {', '.join(sorted(unknown))}")
        for include, source in sources.items():
            target = (bench_folder / include).resolve()
            if not target.is_relative_to(folder.resolve()):
                raise BenchError(f"the include {target} leaves the run folder")
            if not source.is_file():
                raise BenchError(f"no stand-in {source} for {include}")
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(source, target)

    text = run_ngspice(bench_folder, deck.name)
    names = figures + tuple(name for name, _ in probes)
    return bench_folder, parse_figures(text, names)


def worst_cell(stderr):
    """Return the one cell that a post's log names as the worst."""
    found = re.findall(r"worst cell (\w+):", stderr)
    if len(found) != 1:
        raise BenchError(f"the post named {len(found)} worst cells")
    return found[0]
