import re
from pathlib import Path

import pytest

from gistwire.errors import GistwireError
from gistwire.nets.simulate import run_testbench

RTL = Path(__file__).resolve().parents[1] / "rtl"
CASES = Path(__file__).parent / "cases"

SIZES = {"mac": (8, 16, 24), "uart_fifo": (8, 16, 32), "crc_alu": (16, 32, 64), "regfile": (8, 26, 56),
         "spi_ctrl": (6, 28, 64), "mix_round": (48, 128, 256), "sort_net": (3, 8, 16)}
MIN_CHECKS = {"mac": 6000, "uart_fifo": 80000, "crc_alu": 6000, "regfile": 4000,
              "spi_ctrl": 36000, "mix_round": 6000, "sort_net": 1200}   # one per output per cycle


def sources(design, rtl=None):
    return [rtl or RTL / f"{design}.v", CASES / f"tb_{design}.v"]


def tie_output(text, port, value):
    """The design with every assignment to one output, reset included, replaced by a constant."""
    tied, count = re.subn(rf"^(\s*(?:assign\s+)?{port}\s*<?=)[^;]*;", rf"\g<1> {value};", text, flags=re.MULTILINE)
    assert count, f"no assignment to {port} in the design"
    return tied


def fake_bench(body):
    return ("module tb_mac;\n    parameter WIDTH = 8;\n    parameter SEED = 1;\n    parameter CYCLES = 10;\n"
            f"    initial begin\n{body}\n        $finish(0);\n    end\nendmodule\n")


# RTL
@pytest.mark.parametrize("design,size", [(design, size) for design, sizes in SIZES.items() for size in sizes])
def test_every_design_passes_its_testbench(design, size, tmp_path):
    assert run_testbench(design, size, sources(design), tmp_path) >= MIN_CHECKS[design]


def test_sources_relative_to_the_caller(tmp_path, monkeypatch):
    monkeypatch.chdir(RTL.parent)
    assert run_testbench("mac", 8, ["rtl/mac.v", "tests/cases/tb_mac.v"], tmp_path) >= MIN_CHECKS["mac"]


# The RTL stands in for a netlist here: under GATE_LEVEL the bench leaves the DUT at
# its default size, so only the default size passes.
@pytest.mark.parametrize("design,size", [("mac", 8), ("uart_fifo", 16), ("crc_alu", 32), ("regfile", 26),
                                                 ("spi_ctrl", 28), ("mix_round", 128), ("sort_net", 8)])
def test_gate_level_bench_at_the_default_size(design, size, tmp_path):
    assert run_testbench(design, size, sources(design), tmp_path, defines=["GATE_LEVEL"]) >= MIN_CHECKS[design]


def test_gate_level_bench_at_another_size_fails(tmp_path):
    with pytest.raises(GistwireError, match=r"^mac WIDTH=16: FAIL mac 16 [1-9]"):
        run_testbench("mac", 16, sources("mac"), tmp_path, defines=["GATE_LEVEL"])


def test_cycles_and_seed_reach_the_testbench(tmp_path):
    default = run_testbench("crc_alu", 16, sources("crc_alu"), tmp_path / "default")
    shorter = run_testbench("crc_alu", 16, sources("crc_alu"), tmp_path / "shorter", cycles=500, seed=7)
    assert 0 < shorter < default / 2


# BROKEN DESIGNS
@pytest.mark.parametrize("design,size,port,value", [
    ("mac", 8, "acc", "0"),
    ("mac", 16, "overflow", "1'b0"),
    ("uart_fifo", 8, "tx", "1'b1"),
    ("uart_fifo", 16, "rx_overrun", "1'b0"),
    ("crc_alu", 16, "crc", "{WIDTH{1'b1}}"),
    ("crc_alu", 32, "carry", "1'b0"),
    ("regfile", 8, "read_data_a", "8'd0"),
    ("regfile", 56, "read_data_b", "8'hff"),
    ("spi_ctrl", 6, "mosi", "1'b0"),
    ("spi_ctrl", 28, "rx_data", "8'd0"),
    ("mix_round", 48, "valid", "1'b1"),
    ("mix_round", 256, "round_count", "4'd0"),
    ("sort_net", 3, "sorted", "{BITS{1'b0}}"),
    ("sort_net", 16, "valid_out", "1'b0"),
])
def test_an_output_tied_to_a_constant_fails(design, size, port, value, tmp_path):
    copy = tmp_path / f"{design}.v"
    copy.write_text(tie_output((RTL / f"{design}.v").read_text(), port, value))
    with pytest.raises(GistwireError, match=rf"^{design} .*: FAIL {design} {size} [1-9]"):
        run_testbench(design, size, sources(design, copy), tmp_path / "run")


def test_a_syntax_error_names_the_design(tmp_path):
    copy = tmp_path / "mac.v"
    text = (RTL / "mac.v").read_text()
    copy.write_text(text.replace("valid_out <= valid_q;", "valid_out <= valid_q"))
    with pytest.raises(GistwireError, match=r"^mac WIDTH=16: iverilog failed .*syntax error"):
        run_testbench("mac", 16, sources("mac", copy), tmp_path / "run")


def test_a_missing_design_file_names_the_design(tmp_path):
    with pytest.raises(GistwireError, match=r"^uart_fifo DEPTH=8: source .*uart_fifo.v is missing"):
        run_testbench("uart_fifo", 8, sources("uart_fifo", tmp_path / "uart_fifo.v"), tmp_path / "run")


def test_an_unknown_design_is_refused(tmp_path):
    with pytest.raises(GistwireError, match=r"^adder: "):
        run_testbench("adder", 8, sources("mac"), tmp_path)


# RESULT LINE
@pytest.mark.parametrize("body,message", [
    ("", "no PASS or FAIL line"),
    ('$display("PASS mac 8");', "not 'PASS mac 8 <checks>'"),
    ('$display("PASS mac 8 many");', "not 'PASS mac 8 <checks>'"),
    ('$display("PASS mac 8 0");', "not 'PASS mac 8 <checks>'"),
    ('$display("PASS mac 16 6003");', "not 'PASS mac 8 <checks>'"),
    ('$display("PASS crc_alu 8 6003");', "not 'PASS mac 8 <checks>'"),
    ('$display("PASS mac 8 10"); $display("PASS mac 8 10");', "2 result lines"),
    ('$display("PASS mac 8 10"); $fatal(1, "stopped");', "vvp failed .*stopped"),
], ids=["none", "short", "word", "zero", "size", "design", "twice", "fatal"])
def test_a_garbled_result_line_raises(body, message, tmp_path):
    bench = tmp_path / "tb_mac.v"
    bench.write_text(fake_bench(f"        {body}"))
    with pytest.raises(GistwireError, match=rf"^mac WIDTH=8: .*{message}"):
        run_testbench("mac", 8, [bench], tmp_path / "run")
