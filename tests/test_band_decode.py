"""Band thermometer RTL against the benches' decode"""
import pathlib
import shutil
import subprocess

import pytest

from bench import codes

ROOT = pathlib.Path(__file__).resolve().parent.parent

BENCH = """module band_decode_tb;
    logic [3:0] band;
    logic [15:1] keep;
    band_decode dut (.band(band), .keep(keep));
    initial begin
        for (int code = 0; code < 16; code++) begin
            band = 4'(code);
            #1 $display("%0d %b", code, keep);
        end
        $finish;
    end
endmodule
"""


def test_rtl_decode_matches_the_bench_lines_for_every_band(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")

    # compile and run the decoder over the 16 codes
    (tmp_path / "tb.sv").write_text(BENCH)
    build = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "tb.vvp"), str(ROOT / "rtl/band_decode.sv"),
                            str(tmp_path / "tb.sv")], capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", str(tmp_path / "tb.vvp")], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr

    # keep[15:1] prints with unit 15 first
    rows = [line.split() for line in run.stdout.splitlines() if line and line[0].isdigit()]
    assert len(rows) == 16
    for code, bits in rows:
        assert [bit == "1" for bit in reversed(bits)] == codes.band_lines(int(code)), code
