"""Tests of the sequencer bench's runner and reader."""

import os
import stat
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, ".."))
CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(ROOT, "scripts", "sequencer_bench.py")
NETLIST = os.path.join(ROOT, "build", "seq", "gb_sequencer.v")

sys.path.insert(0, os.path.join(ROOT, "scripts"))
import sequencer_bench  # noqa: E402


def case(name):
    with open(os.path.join(CASES, f"seqbench_{name}.txt")) as handle:
        return handle.read()


# reader

def test_known_log():
    assert sequencer_bench.read_figures(case("log_known")) == {"failures": 2, "reset_unknown_outputs": 3}


@pytest.mark.parametrize("name, reason", [
    ("log_missing", "reset_unknown_outputs printed 0 times"),
    ("log_twice", "failures printed 2 times"),
    ("log_garbled", "not a count"),
    ("log_unfinished", "did not finish"),
    ("log_disagrees", "summary counts 0 failures"),
])
def test_bad_log_fails(name, reason):
    with pytest.raises(sequencer_bench.BenchError, match=reason):
        sequencer_bench.read_figures(case(name))


def test_empty_log_fails():
    with pytest.raises(sequencer_bench.BenchError):
        sequencer_bench.read_figures("")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_total_sums_both_runs(order):
    runs = [{"failures": 2, "reset_unknown_outputs": 0}, {"failures": 7, "reset_unknown_outputs": 3}]
    assert sequencer_bench.total([runs[i] for i in order]) == {"failures": 9, "reset_unknown_outputs": 3}


def test_failed_command_raises(tmp_path):
    command = [sys.executable, "-c", "print('failures = 0'); raise SystemExit(3)"]
    with pytest.raises(sequencer_bench.BenchError, match="exited with 3"):
        sequencer_bench.run(command, str(tmp_path / "run.log"))


# whole script, with stand-ins for Icarus

def fake_tools(tmp_path, rtl_log, gates_log, compile_code=0):
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "iverilog").write_text(f"#!/bin/sh\nexit {compile_code}\n")
    (tools / "vvp").write_text('#!/bin/sh\ncase "$2" in\n'
                               f'  *seqbench_rtl.vvp) cat "{rtl_log}" ;;\n'
                               f'  *) cat "{gates_log}" ;;\n'
                               'esac\n')
    for tool in tools.iterdir():
        tool.chmod(tool.stat().st_mode | stat.S_IEXEC)
    return dict(os.environ, PATH=f"{tools}{os.pathsep}{os.environ['PATH']}")


def run_script(tmp_path, env, netlist=NETLIST):
    print(f"running sequencer_bench with netlist {netlist}")
    return subprocess.run([sys.executable, SCRIPT, "--netlist", netlist, "--out", str(tmp_path / "out")],
                          capture_output=True, text=True, env=env)


def figure_lines(result):
    return [line for line in result.stdout.splitlines() if " = " in line]


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "gb_sequencer.v"
    path.write_text("module gb_sequencer; endmodule\n")
    return str(path)


@pytest.mark.parametrize("order", ["known_first", "known_second"])
def test_script_sums_rtl_and_gates(tmp_path, netlist, order):
    clean = tmp_path / "clean.txt"
    clean.write_text("failures = 0\nreset_unknown_outputs = 1\n5 passed, 0 failed\n")
    known = os.path.join(CASES, "seqbench_log_known.txt")
    logs = (known, clean) if order == "known_first" else (clean, known)
    result = run_script(tmp_path, fake_tools(tmp_path, *logs), netlist)
    assert result.returncode == 0, result.stderr
    assert figure_lines(result) == ["failures = 2", "reset_unknown_outputs = 4"]


@pytest.mark.parametrize("bad", ["log_missing", "log_garbled", "log_twice", "log_unfinished"])
def test_script_fails_on_bad_log(tmp_path, netlist, bad):
    known = os.path.join(CASES, "seqbench_log_known.txt")
    result = run_script(tmp_path, fake_tools(tmp_path, known, os.path.join(CASES, f"seqbench_{bad}.txt")), netlist)
    assert result.returncode != 0
    assert figure_lines(result) == []


def test_script_fails_on_compile_error(tmp_path, netlist):
    known = os.path.join(CASES, "seqbench_log_known.txt")
    result = run_script(tmp_path, fake_tools(tmp_path, known, known, compile_code=2), netlist)
    assert result.returncode != 0
    assert "iverilog exited with 2" in result.stderr


def test_script_fails_without_netlist(tmp_path):
    result = run_script(tmp_path, dict(os.environ), str(tmp_path / "nokit_sequencer.v"))
    assert result.returncode != 0
    assert "make seq-netlist" in result.stderr
    assert figure_lines(result) == []


# the bench itself compiles

def test_bench_compiles_on_rtl(tmp_path):
    print("compiling the bench on RTL")
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "bench.vvp"), sequencer_bench.TESTBENCH,
                    sequencer_bench.MODEL, sequencer_bench.RTL], check=True, cwd=ROOT)
