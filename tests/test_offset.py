import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIBRARY = PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"
CELLS = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
BLOCKS = ["sa_bias", "sense_amp", "precharge", "column_mux", "column_slice", "output_latch"]
INJECTED_MV = 15.0
OUTSIDE_MV = 150.0
TOLERANCE_MV = 0.5


def kit_cell(name):
    text = CELLS.read_text()
    start = text.index(f".subckt {name} ")
    end = text.index(".ends", start)
    return text[start:text.index("\n", end) + 1]


def offset_deck(inject_mv):
    bench = (ROOT / "benches/offset.sp").read_text()
    title, body = bench.split("\n", 1)
    assert "inject=0 " in body or "inject=0\n" in body, "offset bench has lost its inject parameter"
    body = re.sub(r"\binject=0\b", f"inject={inject_mv / 1000:.6f}", body, count=1)
    body = body.replace("$ROOT", str(ROOT))
    header = [
        title,
        f".lib {LIBRARY} tt",
        ".temp 25",
        ".param vdd=1.8",
    ]
    header += [f".include {ROOT / 'spice' / (block + '.spice')}" for block in BLOCKS]
    return "\n".join(header) + "\n" + kit_cell("sky130_fd_sc_hd__buf_2") + body


# the kit's own ngspice settings, as under signoff: without ng_nomodcheck the
# kit's models take about ten times as long to load
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa"]


def simulate(deck, folder):
    path = folder / "offset.sp"
    path.write_text(deck)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    # one thread a run, as under signoff
    single = os.environ | {"OMP_NUM_THREADS": "1", "SPICE_USERINIT_DIR": str(folder)}
    run = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, env=single, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return run.stdout


def figures(log):
    return [float(value) for value in re.findall(r"^offset_mv = (\S+)$", log, re.MULTILINE)]


@pytest.fixture(scope="module")
def logs(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on the path"
    assert LIBRARY.is_file(), f"no kit library at {LIBRARY}"
    assert CELLS.is_file(), f"no kit standard cells at {CELLS}"
    injects = (0.0, INJECTED_MV, -INJECTED_MV, OUTSIDE_MV, -OUTSIDE_MV)
    folders = [tmp_path_factory.mktemp("offset") for _ in injects]
    with ThreadPoolExecutor(2) as pool:
        found = pool.map(lambda job: simulate(offset_deck(job[0]), job[1]), zip(injects, folders))
        return dict(zip(injects, found))


@pytest.fixture(scope="module")
def offsets(logs):
    found = {inject: figures(logs[inject]) for inject in (0.0, INJECTED_MV, -INJECTED_MV)}
    for inject, values in found.items():
        assert len(values) == 1, f"{inject} mV injected: {values}\n" + logs[inject][-2000:]
    return {inject: values[0] for inject, values in found.items()}


# The bench's own offset is not zero (the output latch's stored state moves it), so
# each injected offset is read against the run without one.


def test_positive_offset_returns_with_its_sign(offsets):
    shift = offsets[INJECTED_MV] - offsets[0.0]
    assert shift == pytest.approx(INJECTED_MV, abs=TOLERANCE_MV)


def test_negative_offset_returns_with_its_sign(offsets):
    shift = offsets[-INJECTED_MV] - offsets[0.0]
    assert shift == pytest.approx(-INJECTED_MV, abs=TOLERANCE_MV)


# Past the bracket both ends decide alike, and the bench must print no figure
# rather than the end of the bracket.


@pytest.mark.parametrize("inject", [OUTSIDE_MV, -OUTSIDE_MV])
def test_offset_outside_the_bracket_gives_no_figure(logs, inject):
    log = logs[inject]
    assert "no offset: the bracket ends read" in log, log[-2000:]
    assert figures(log) == []
