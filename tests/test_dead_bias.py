# ----------------------------------------------------------------------------
# test_dead_bias.py  power-up search with the I0 reference dead
# ----------------------------------------------------------------------------
import os
import shutil
import subprocess
import time
import tomllib
from pathlib import Path

import pytest

from pelwideband import bench, spice, waves

ROOT = Path(__file__).resolve().parents[1]
DEAD = ROOT / "tests" / "cases" / "bias_gen_dead.spice"
CONFIG = ROOT / "signoff" / "pelwideband.toml"
VDD = 1.8
TEMP = 27
RUN_SECONDS = 180


def preamble(kit):
    """benches/powerup.sp's preamble.inc at tt: the combined models, the schematics with bias_gen swapped for the dead one."""
    config = tomllib.loads(CONFIG.read_text())
    library = kit / "sky130A/libs.tech/combined/sky130.lib.spice"
    cells = [ROOT / config["library"]["schematic"].format(cell=cell) for cell in config["library"]["cells"]]
    cells = [DEAD if path.stem == "bias_gen" else path for path in cells] + [ROOT / path for path in config["spice"].get("include", [])]
    assert DEAD in cells, f"no bias_gen among the cells of {CONFIG.name}"
    lines = [f'.lib "{library}" tt', f".option {config['spice']['options']}", f".param vdd={VDD}",
             *(spice.include(path) for path in [*cells, bench.KIT_CELLS, ROOT / "blocks/pelwideband.spice", bench.DECKS / "die.inc"])]
    return "* preamble.inc  tt models, the blocks' schematics and a dead bias_gen\n" + "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def record(tmp_path_factory):
    for tool in ("iverilog", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed: the power-up search cannot run")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set: the kit cannot be found")
    make = subprocess.run(["make", "rtl"], cwd=ROOT, capture_output=True, text=True)
    if make.returncode != 0:
        pytest.fail(f"make rtl failed:\n{make.stdout}\n{make.stderr}")

    folder = tmp_path_factory.mktemp("dead_bias")
    (folder / "preamble.inc").write_text(preamble(Path(os.environ["PDK_ROOT"])))
    (folder / "powerup.inc").write_text(f"* powerup.inc  run temperature and record\n.param temp_run={TEMP} vref_pin=1.2\n"
                                        f".control\nset record = powerup_{TEMP}\n.endc\n")
    (folder / "fixture.inc").write_text(bench.rig(folder))
    start = time.monotonic()
    log = spice.run((bench.DECKS / "powerup.sp").read_text(), folder, f"powerup_{TEMP}", minutes=RUN_SECONDS / 60)
    print(f"dead-bias power-up run: {time.monotonic() - start:.1f} s")
    for sign in ("mismatched XSPICE/co-simulator", "Icarus shim failed", "Unable to open input file"):
        assert sign not in log, f"{sign!r} in the power-up log"
    path = folder / f"powerup_{TEMP}.dat"
    header = path.read_text().split("\n", 1)[0].lower().split()
    assert header == ["time", *(f"v({name})" for name in bench.POWERUP_LINES)], f"the record holds {header}"
    return waves.read_wrdata(path, bench.POWERUP_LINES)


def test_dead_bias_ends_at_31_with_rail(record):
    cycles, _ = waves.settle(record, VDD)
    assert cycles == 26
    assert waves.code_at(record, bench.DONE_BY, VDD) == 31
    assert waves.logic(waves.sample(record["time"], record["done"], bench.DONE_BY), VDD) == 1
    assert waves.logic(waves.sample(record["time"], record["rail"], bench.DONE_BY), VDD) == 1


def test_dead_bias_rail_low_before_done(record):
    _, rise = waves.settle(record, VDD)
    assert waves.logic(waves.sample(record["time"], record["rail"], waves.RELEASE), VDD) == 0
    assert waves.first_crossing(record["time"], record["rail"], VDD / 2, waves.RELEASE) == pytest.approx(rise, abs=1e-9)
    assert waves.unknown_levels(record, VDD, waves.RELEASE, bench.DONE_BY, ["rail", "done", *waves.BITS]) == 0
