import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def run(args, env=None):
    clean = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    clean.update(env or {})
    return subprocess.run([sys.executable, *args], cwd=ROOT, env=clean, capture_output=True, text=True)


def test_loop_bench_without_its_sign_off_inputs_fails():
    done = run(["benches/loop.py"])
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr + done.stdout


def test_loop_bench_with_a_missing_netlist_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* empty\n")
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
           "SIGNOFF_NETLIST": str(tmp_path / "none.spice"), "SIGNOFF_VDD": "1.2", "SIGNOFF_CORNER": "tt"}
    done = run(["benches/loop.py"], env)
    assert done.returncode != 0
    assert "lock_err_ps =" not in done.stdout


def test_loop_bench_without_a_corner_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* empty\n")
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
           "SIGNOFF_NETLIST": str(header), "SIGNOFF_VDD": "1.2"}
    done = run(["benches/loop.py"], env)
    assert done.returncode != 0
    assert "SIGNOFF_CORNER" in done.stderr + done.stdout


def sign_off_inputs(tmp_path, header_text):
    header = tmp_path / "header.spice"
    header.write_text(header_text)
    return {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
            "SIGNOFF_NETLIST": str(header), "SIGNOFF_VDD": "1.2", "SIGNOFF_CORNER": "nokit"}


def test_loop_bench_without_a_chosen_path_fails(tmp_path):
    done = run(["benches/loop.py"], sign_off_inputs(tmp_path, "* a corner\n.temp 27\n"))
    assert done.returncode != 0
    assert "--path" in done.stderr


def test_loop_bench_with_a_header_of_no_models_fails(tmp_path):
    done = run(["benches/loop.py", "--path", "two-run"], sign_off_inputs(tmp_path, "* empty\n"))
    assert done.returncode != 0
    assert "ngspice failed" in done.stderr


def test_loop_bench_refuses_an_unknown_design_corner(tmp_path):
    done = run(["benches/loop.py", "--corner", "nokit", "--run", str(tmp_path)])
    assert done.returncode != 0


def test_unknown_corner_fails():
    done = run(["benches/corner.py", "nokit"])
    assert done.returncode != 0


def test_corner_header_carries_the_corner(tmp_path):
    done = run(["benches/corner.py", "slow_hot"])
    assert done.returncode == 0
    assert "mos_ss" in done.stdout and ".temp 105" in done.stdout and ".param vdd=1.14" in done.stdout


def test_corner_header_serves_the_core_mim_corners():
    done = run(["benches/corner.py", "fast_cold_mim_wcs"])
    assert done.returncode == 0
    assert "mos_ff" in done.stdout and "cap_wcs" in done.stdout and ".temp -40" in done.stdout
    done = run(["benches/corner.py", "slow_hot_mim_bcs"])
    assert done.returncode == 0
    assert "mos_ss" in done.stdout and "cap_bcs" in done.stdout and ".temp 105" in done.stdout


def test_corner_header_serves_the_crossings():
    cold = run(["benches/corner.py", "slow_cold"])
    hot = run(["benches/corner.py", "fast_hot"])
    assert cold.returncode == 0 and hot.returncode == 0
    assert "mos_ss" in cold.stdout and ".temp -40" in cold.stdout and ".param vdd=1.14" in cold.stdout
    assert "mos_ff" in hot.stdout and ".temp 105" in hot.stdout and ".param vdd=1.14" in hot.stdout


def test_table_of_a_log_without_figures_fails(tmp_path):
    log = tmp_path / "loop.log"
    log.write_text("# run loop: nothing printed\n")
    assert run(["doc/table.py", str(log)]).returncode != 0


def test_table_lists_a_loop_figure_against_its_limit(tmp_path):
    log = tmp_path / "loop.log"
    log.write_text("# run loop: whole deck (schematic)\nlock_err_ps = 12.5\npower_mw = 20\n")
    done = run(["doc/table.py", str(log)])
    assert done.returncode == 0
    assert "12.5 ps | at most 30 ps | lock_typical" in done.stdout
    assert "20 mW | at most 36 mW | power" in done.stdout


def test_table_gives_cycles_per_reference_to_four_decimals(tmp_path):
    log = tmp_path / "loop.log"
    log.write_text("# run lock: whole deck (schematic)\ncycles_per_ref = 31.99874\nstart_err_ps = 402.1\n")
    done = run(["doc/table.py", str(log)])
    assert done.returncode == 0
    assert "| 31.9987 | 31.99 to 32.01 | lock_count |" in done.stdout
    assert "second comparison" in done.stdout


def test_kind_follows_an_include_to_the_extracted_core(tmp_path):
    sys.path.insert(0, str(ROOT / "benches"))
    import sim
    core = tmp_path / "core.spice"
    core.write_text(".subckt vco_core tank_p tank_n\nR1 tank_p tank_n 1k\n.ends\n")
    wrapper = tmp_path / "wrapper.spice"
    wrapper.write_text(f"* loads\n.include {core}\n")
    assert sim.kind(wrapper) == "schematic, vco_core extracted"
    core.write_text(".subckt vco_core_pair a b\n.ends\n.subckt vco_core tank_p tank_n\n.ends\n")
    assert sim.kind(wrapper) == "schematic"


def test_kind_of_a_wrapper_with_a_missing_include_fails(tmp_path):
    sys.path.insert(0, str(ROOT / "benches"))
    import sim
    wrapper = tmp_path / "wrapper.spice"
    wrapper.write_text(f".include {tmp_path / 'gone.spice'}\n")
    with pytest.raises(sim.SimError):
        sim.kind(wrapper)
