import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
ROUNDS = 4
BUILDS_PER_ROUND = 4
CELL = "ota3_load_pair"

# Run in a child so that the kit's PCell code loads afresh. It puts a
# sentinel under each fixed name, logs every *_pre.py opened for writing and
# writes what it saw to the report file.
LOADER_CHILD = """
import json
import os
import sys
import tempfile
from pathlib import Path

report, *names = sys.argv[1:]
folder = Path(os.environ["TMPDIR"])
for name in names:
    (folder / name).write_text(f"sentinel {name}\\n")

written = []
WRITING = os.O_WRONLY | os.O_RDWR | os.O_APPEND | os.O_CREAT


def watch(event, args):
    if event != "open":
        return
    path, mode, flags = args
    if not isinstance(path, (str, bytes, os.PathLike)):
        return
    path = os.fsdecode(path)
    writing = bool(flags & WRITING) or (mode is not None and any(c in mode for c in "wax+"))
    if writing and path.endswith("_pre.py"):
        written.append(os.path.abspath(path))


sys.addaudithook(watch)

from elect.kit import Kit

kit = Kit()
before = tempfile.tempdir
kit.load_pcells()
after = tempfile.tempdir
Path(report).write_text(json.dumps({"written": written, "before": before, "after": after,
                                    "gettempdir": tempfile.gettempdir()}))
"""


def preprocessed_modules(kit) -> list[str]:
    folder = kit.klayout / "python" / "sg13g2_pycell_lib" / "ihp"
    assert folder.is_dir(), f"the kit has no PCell module folder {folder}"
    names = []
    for path in sorted(folder.glob("*.py")):
        if any(re.match(r"#ifdef\s+\w+", line) for line in path.read_text().splitlines()):
            names.append(path.stem)
    return names


def test_loader_writes_outside_the_temp_folder(kit, tmp_path):
    modules = preprocessed_modules(kit)
    assert modules, "no module of the kit's PCell folder has an #ifdef line"
    sentinels = [f"{module}_pre.py" for module in modules]

    temp = tmp_path / "tmp"
    temp.mkdir()
    report = tmp_path / "report.json"
    environment = dict(os.environ, TMPDIR=str(temp), PYTHONPATH=str(ROOT), OMP_NUM_THREADS="1")
    result = subprocess.run([sys.executable, "-c", LOADER_CHILD, str(report), *sentinels],
                            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    seen = json.loads(report.read_text())

    # writes seen, and none into TMPDIR
    written = [Path(path) for path in seen["written"]]
    assert written, "the loader wrote no *_pre.py file, so there is nothing to judge"
    assert {path.name for path in written} <= set(sentinels)
    home = os.path.realpath(temp)
    assert [path for path in written if os.path.realpath(path.parent) == home] == []

    # sentinels untouched, loader folder gone
    for name in sentinels:
        assert (temp / name).read_text() == f"sentinel {name}\n"
    assert sorted(os.listdir(temp)) == sorted(sentinels)

    # tempfile state restored
    assert seen["after"] == seen["before"]
    assert os.path.realpath(seen["gettempdir"]) == home


# A build that waits for the others before it loads the PCells, so that the
# loads of one round start within a millisecond of each other.
BUILD_CHILD = """
import sys
import time
from pathlib import Path

import klayout.db  # noqa: F401

from elect.__main__ import main

ready, go, *arguments = sys.argv[1:]
Path(ready).touch()
while not Path(go).exists():
    time.sleep(0.001)
sys.exit(main(arguments))
"""


def test_builds_started_together_share_a_temp_folder(tmp_path):
    # One TMPDIR for every build, as when builds in several clones start at
    # once. The loader prints the trace of a failed module import to stdout,
    # so a failure shows both streams.
    shared = tmp_path / "tmp"
    shared.mkdir()
    environment = dict(os.environ, TMPDIR=str(shared), PYTHONPATH=str(ROOT), OMP_NUM_THREADS="1")

    failures = []
    for number in range(ROUNDS):
        go = tmp_path / f"go_{number}"
        outs = [tmp_path / f"build_{number}_{index}" for index in range(BUILDS_PER_ROUND)]
        readies = [tmp_path / f"ready_{number}_{index}" for index in range(BUILDS_PER_ROUND)]
        children = [subprocess.Popen([sys.executable, "-c", BUILD_CHILD, str(ready), str(go),
                                      "build", "--out", str(out), CELL],
                                     cwd=ROOT, env=environment, stdout=subprocess.PIPE,
                                     stderr=subprocess.PIPE, text=True)
                    for out, ready in zip(outs, readies)]

        # every child ready or gone, then all start
        while not all(ready.exists() or child.poll() is not None for ready, child in zip(readies, children)):
            time.sleep(0.001)
        go.touch()

        for out, child in zip(outs, children):
            try:
                stdout, stderr = child.communicate(timeout=600)
            except subprocess.TimeoutExpired:
                child.kill()
                stdout, stderr = child.communicate()
                failures.append(f"{out.name}: no exit within 600 s\n{stdout}{stderr}")
                continue
            gds = out / "gds" / f"{CELL}.gds"
            if child.returncode != 0 or not gds.is_file() or gds.stat().st_size == 0:
                state = "written" if gds.is_file() and gds.stat().st_size > 0 else "missing"
                failures.append(f"{out.name}: exit {child.returncode}, GDS {state}\n{stdout}{stderr}")

    total = ROUNDS * BUILDS_PER_ROUND
    assert not failures, f"{len(failures)} of {total} builds failed\n\n" + "\n\n".join(failures)
