"""benches/logic.sh fails, and prints no gate-level figure, when it can't run the gate-level
benches: with no routed gate netlist, with a file in its place that is no gate netlist (the
RTL), with no kit cell models, and with a netlist that does not compile. Each case runs the bench in a copy of rtl/, tb/ and the
script, so it needs no flow run; the RTL figures still come first in each."""
import os
import shutil
import subprocess

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")


def copy_project(tmp_path):
    for d in ("rtl", "tb", "flow"):
        shutil.copytree(os.path.join(ROOT, d), tmp_path / d)
    (tmp_path / "benches").mkdir()
    shutil.copy(os.path.join(ROOT, "benches", "logic.sh"), tmp_path / "benches")
    (tmp_path / "build" / "flow").mkdir(parents=True)
    return tmp_path


def run_bench(root, env_extra=None):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    env.update(env_extra or {})
    r = subprocess.run(["sh", "benches/logic.sh"], cwd=str(root), env=env,
                       capture_output=True, text=True, timeout=600)
    figures = dict(line.split(" = ", 1) for line in r.stdout.splitlines() if " = " in line)
    return r.returncode, figures, r.stderr


def no_gate_figures(figures):
    return not any(name.startswith("gates_") for name in figures)


def test_missing_netlist_fails(tmp_path):
    root = copy_project(tmp_path)
    rc, figures, err = run_bench(root)
    assert rc != 0
    assert no_gate_figures(figures)
    assert "build/flow/giasdc_cfg.v is missing" in err


def test_rtl_in_place_of_the_netlist_fails(tmp_path):
    root = copy_project(tmp_path)
    shutil.copy(root / "rtl" / "giasdc_cfg.sv", root / "build" / "flow" / "giasdc_cfg.v")
    rc, figures, err = run_bench(root)
    assert rc != 0
    assert no_gate_figures(figures)
    assert "no gate netlist" in err


def small_netlist(root, cells):
    """A netlist of giasdc_cfg with one buffer of each of CELLS from sdi to sdo."""
    lines = ["module giasdc_cfg (bw10, cal, clk, le, rst_n, sdi, sdo);",
             " output bw10;", " output cal;", " input clk;", " input le;", " input rst_n;",
             " input sdi;", " output sdo;"]
    for i, cell in enumerate(cells):
        lines.append(" %s u%d (.A(sdi), .X(sdo));" % (cell, i))
    lines.append("endmodule")
    (root / "build" / "flow" / "giasdc_cfg.v").write_text("\n".join(lines) + "\n")


def test_missing_cell_models_fail(tmp_path):
    root = copy_project(tmp_path)
    small_netlist(root, ["sg13g2_buf_1"])
    rc, figures, err = run_bench(root, {"PDK_ROOT": str(tmp_path / "nokit")})
    assert rc != 0
    assert no_gate_figures(figures)
    assert "cell model" in err


def test_failed_compile_fails(tmp_path):
    # a cell that the kit's models don't hold (nokit: a made-up name)
    root = copy_project(tmp_path)
    small_netlist(root, ["sg13g2_buf_1", "nokit_buf_1"])
    rc, figures, err = run_bench(root)
    assert rc != 0
    assert no_gate_figures(figures)
    assert "compile of tb/giasdc_cfg_tb.sv" in err
