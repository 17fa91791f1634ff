import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def unknown_outputs(tmp_path, register):
    image = tmp_path / "reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", image, ROOT / "tb/tusk_token_reset_tb.sv", register], check=True)
    output = subprocess.run(["vvp", "-n", image], check=True, capture_output=True, text=True).stdout
    return int(output.split("unknown_outputs = ")[1].split()[0])


def test_register_with_reset_has_no_unknown_output(tmp_path):
    assert unknown_outputs(tmp_path, ROOT / "rtl/tusk_token.sv") == 0


def test_register_without_reset_is_counted(tmp_path):
    # 64 bits during reset (d where wid is high, both token outputs), 6 after release, 4 on each of six clocks
    assert unknown_outputs(tmp_path, ROOT / "tests/cases/tusk_token_no_reset.sv") == 94
