import subprocess
from pathlib import Path

BUILD = Path("build/rtl")


def test_controller_bench_in_icarus():
    BUILD.mkdir(parents=True, exist_ok=True)
    image = BUILD / "stage_count_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), "rtl/stage_count.sv", "tests/cases/stage_count_tb.sv"],
                   check=True)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)
    assert "failures = 0" in run.stdout, run.stdout
    assert "FAIL" not in run.stdout, run.stdout


def test_flip_flop_count_within_twelve():
    run = subprocess.run(["yosys", "-q", "-p", "read_slang rtl/stage_count.sv; synth -top stage_count; tee -o /dev/stdout stat"],
                         capture_output=True, text=True, check=True)
    flops = sum(int(line.split()[0]) for line in run.stdout.splitlines()
                if len(line.split()) == 2 and line.split()[1].startswith("$_DFF"))
    assert 0 < flops <= 12, run.stdout
