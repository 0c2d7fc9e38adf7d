import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ratrim import hold_study
from ratrim.hold_study import StudyError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "block"
OUT = ROOT / "build" / "block"
FLOW_KIT_LIB = "lib/sg13g2_stdcell_fast_1p32V_m40C.lib"
OUR_FAST_LIB = ROOT / "views" / "lib" / "ratrim_fast_1p32V_m40C.lib"
ROW_CELLS = {"ratrim_dly_s4_1", "ratrim_hold_1", "ratrim_pdly2_1"}
KIT_MODELS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v"
GUARD = 120  # s; the simulation takes well under a second


def cell_area(path, cell):
    match = re.search(r'cell \(\s*"?%s"?\s*\)\s*\{.*?\barea\s*:\s*([\d.]+)' % re.escape(cell),
                      Path(path).read_text(), re.S)
    assert match, f"{cell} has no area in {path}"
    return float(match[1])


def routed_netlist(variant):
    results, _ = hold_study.variant_folders(OUT, variant, "skew_shift")
    return hold_study.netlist_instances((results / "6_final.v").read_text())


def study_rows():
    return {row["variant"]: row for row in json.loads((OUT / "hold_study.json").read_text())}


# RTL

def test_configuration_register_loads_once(tmp_path):
    # Icarus cannot read the kit's whole model file, so the one kit cell of the RTL is
    # taken out of it into the run folder.
    compiler, runner = shutil.which("iverilog"), shutil.which("vvp")
    assert compiler and runner, "iverilog and vvp are not on PATH (.ci/run installs Debian's iverilog)"
    models = (Path(os.environ["PDK_ROOT"]) / KIT_MODELS).read_text()
    buffer = re.search(r"^module sg13g2_buf_1 .*?^endmodule", models, re.S | re.M)
    assert buffer, "sg13g2_buf_1 is missing from the kit's models"
    (tmp_path / "kit_buf.v").write_text(buffer[0] + "\n")
    binary = tmp_path / "bench.vvp"
    sources = [CASES / "cfg_load_once.v", ROOT / "block" / "skew_shift" / "skew_shift.v",
               *sorted((ROOT / "views" / "verilog").glob("*.v")), tmp_path / "kit_buf.v"]
    done = subprocess.run([compiler, "-o", str(binary), *map(str, sources)],
                          capture_output=True, text=True, timeout=GUARD)
    assert done.returncode == 0, done.stdout + done.stderr
    done = subprocess.run([runner, "-n", str(binary)], capture_output=True, text=True, timeout=GUARD)
    assert done.returncode == 0, done.stdout + done.stderr
    lines = [line.strip() for line in done.stdout.splitlines() if line.strip()]
    assert lines[:5] == ["reset selects 00", "code 10 selects 10", "code 01 selects 10",
                         "code 11 selects 10", "done"], done.stdout


# FLOW SETTINGS

def test_flow_reads_our_liberty_at_every_corner():
    libraries = hold_study.flow_libraries(hold_study.CONFIG)
    hold_study.check_flow_libraries(libraries)


def test_additional_libs_alone_never_reach_the_flow():
    libraries = hold_study.flow_libraries(CASES / "additional_libs.mk")
    with pytest.raises(StudyError, match="ratrim_typ_1p20V_25C.lib is not in the flow's TYP_LIB_FILES"):
        hold_study.check_flow_libraries(libraries)


def test_flow_settings_of_the_snippet():
    values = hold_study.flow_variables(hold_study.CONFIG, [
        "CTS_ARGS", "DONT_USE_CELLS", "HOLD_SLACK_MARGIN", "SKIP_CTS_REPAIR_TIMING", "CORNERS", "OR_SEED"])
    assert "-no_insertion_delay" in values["CTS_ARGS"]
    assert {"-sink_clustering_enable", "-repair_clock_nets"} <= set(values["CTS_ARGS"])
    assert "ratrim_*" in values["DONT_USE_CELLS"]
    assert float(values["HOLD_SLACK_MARGIN"][0]) <= -10
    assert values["SKIP_CTS_REPAIR_TIMING"] == ["1"]
    assert values["CORNERS"] == ["slow", "fast"]
    assert values["OR_SEED"] and values["OR_SEED"][0].isdigit()


def test_cts_arguments_keep_the_platform_settings():
    environment = dict(os.environ, CTS_CLUSTER_SIZE="20", CTS_BUF_LIST="sg13g2_buf_4 sg13g2_buf_8")
    arguments = " ".join(hold_study.flow_variables(hold_study.CONFIG, ["CTS_ARGS"], environment)["CTS_ARGS"])
    assert "-no_insertion_delay" in arguments
    assert "-sink_clustering_size 20" in arguments
    assert "-buf_list {sg13g2_buf_4 sg13g2_buf_8}" in arguments


def test_unknown_platform_fails(tmp_path):
    config = tmp_path / "config.mk"
    config.write_text((CASES / "additional_libs.mk").read_text().replace("ihp-sg13g2", "nokit")
                      .replace("$(dir $(lastword $(MAKEFILE_LIST)))/../../..", str(ROOT)))
    with pytest.raises(StudyError, match="make print failed"):
        hold_study.flow_libraries(config)


# ROUTED VARIANTS

@pytest.mark.parametrize("variant", ["none", "kit", "ratrim_hold", "ratrim"])
def test_variants_start_from_one_netlist(variant):
    synthesised = OUT / "synth" / "results" / "ihp-sg13g2" / "skew_shift" / "synth" / "1_2_yosys.v"
    results, _ = hold_study.variant_folders(OUT, variant, "skew_shift")
    assert (results / "1_2_yosys.v").read_text() == synthesised.read_text()


def test_block_routes_every_row_cell():
    assert ROW_CELLS <= set(routed_netlist("ratrim_hold").values())


@pytest.mark.parametrize("variant", ["kit", "ratrim_hold", "ratrim"])
def test_inserted_area_against_a_count_of_the_netlist(variant):
    platform = Path(hold_study.flow_variables(hold_study.CONFIG, ["PLATFORM_DIR"])["PLATFORM_DIR"][0])
    inserted = [master for name, master in routed_netlist(variant).items() if re.fullmatch(r"hold\d+", name)]
    assert inserted
    area = sum(cell_area(OUR_FAST_LIB if master.startswith("ratrim_") else platform / FLOW_KIT_LIB, master)
               for master in inserted)
    assert study_rows()[variant]["area_um2"] == pytest.approx(area, abs=1e-3)
