"""Icarus tests of the MASH 1-1 modulator (rtl/mash11.sv)."""

import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCE = ROOT / "rtl" / "mash11.sv"
TESTBENCH = ROOT / "tests" / "mash11_tb.sv"

FRACTION_BITS = 24
NOMINAL_FRAC = round(0.6 * 2**FRACTION_BITS)


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} not found: the MASH tests can't run")
    return path


def compile_bench(folder, source=SOURCE):
    image = folder / "mash11_tb.vvp"
    result = subprocess.run(
        [tool("iverilog"), "-g2012", "-Wall", "-o", str(image), str(source), str(TESTBENCH)],
        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        pytest.fail("iverilog failed:\n" + result.stdout)
    return image


def simulate(image, **plusargs):
    arguments = [f"+{name}={value}" for name, value in plusargs.items()]
    result = subprocess.run([tool("vvp"), "-n", str(image)] + arguments,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    return result.returncode, result.stdout


def passed(returncode, log):
    lines = log.splitlines()
    return returncode == 0 and "PASS" in lines and not any(line.startswith("FAIL") for line in lines)


def reference_codes(n_int, n_frac, cycles):
    """Divider codes of an ideal MASH 1-1, one a reference cycle."""
    modulus = 2**FRACTION_BITS
    first = second = 0
    carry_last = 0
    codes = []
    for _ in range(cycles):
        first += n_frac
        carry1, first = divmod(first, modulus)
        second += first
        carry2, second = divmod(second, modulus)
        codes.append(n_int - 24 + carry1 + carry2 - carry_last)
        carry_last = carry2
    return codes


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("mash"))


def test_nominal_mean_and_range(image, tmp_path):
    trace = tmp_path / "codes.txt"
    returncode, log = simulate(image, n_int=25, n_frac=NOMINAL_FRAC, cycles=16384, mean=25.6,
                               tolerance=1e-3, trace=trace)
    assert passed(returncode, log), log
    codes = [int(line) for line in trace.read_text().split()]
    assert len(codes) == 16384
    assert min(codes) >= 0 and max(codes) <= 3
    assert abs(24 + sum(codes) / len(codes) - 25.6) < 1e-3
    assert codes == reference_codes(25, NOMINAL_FRAC, 16384)


def test_short_run_mean(image):
    returncode, log = simulate(image, n_int=25, n_frac=NOMINAL_FRAC, cycles=4096, mean=25.6, tolerance=1e-3)
    assert passed(returncode, log), log


def test_integer_26_is_constant(image):
    returncode, log = simulate(image, n_int=26, n_frac=0, cycles=4096, constant=2)
    assert passed(returncode, log), log


def test_integer_25_is_constant(image):
    returncode, log = simulate(image, n_int=25, n_frac=0, cycles=1024, constant=1)
    assert passed(returncode, log), log


@pytest.mark.parametrize("n_frac", [1, 2**23, 2**24 - 1])
def test_fraction_extremes_follow_model(image, tmp_path, n_frac):
    trace = tmp_path / "codes.txt"
    returncode, log = simulate(image, n_int=25, n_frac=n_frac, cycles=4096, trace=trace)
    assert passed(returncode, log), log
    codes = [int(line) for line in trace.read_text().split()]
    assert codes == reference_codes(25, n_frac, 4096)


def test_disabled_holds_integer(image):
    returncode, log = simulate(image, n_int=26, n_frac=NOMINAL_FRAC, enable=0, cycles=512, constant=2)
    assert passed(returncode, log), log


def test_mean_check_rejects_wrong_answer(image):
    returncode, log = simulate(image, n_int=25, n_frac=NOMINAL_FRAC, cycles=4096, mean=25.3, tolerance=1e-3)
    assert not passed(returncode, log)
    assert "FAIL mean" in log


# Broken copies of the module must fail the testbench.
MUTANTS = {
    "output_on_rising_edge": ("always_ff @(negedge clk or negedge rst_n) begin",
                              "always_ff @(posedge clk or negedge rst_n) begin", "FAIL edge"),
    "delayed_carry_sign": ("- $signed({6'b0, carry2_last})", "+ $signed({6'b0, carry2_last})", "FAIL mean"),
    "no_output_reset": ("s <= 2'd1;", "s <= 2'bxx;", "FAIL"),
}


@pytest.mark.parametrize("name", sorted(MUTANTS))
def test_testbench_catches_broken_module(tmp_path, name):
    original, replacement, message = MUTANTS[name]
    text = SOURCE.read_text()
    assert original in text
    broken = tmp_path / "mash11.sv"
    broken.write_text(text.replace(original, replacement))
    image = compile_bench(tmp_path, broken)
    returncode, log = simulate(image, n_int=25, n_frac=NOMINAL_FRAC, cycles=4096, mean=25.6, tolerance=1e-3)
    assert not passed(returncode, log)
    assert message in log
