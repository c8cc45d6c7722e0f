"""Logic wrapper, deck lines and trace for d_cosim"""
import re
import shutil
import subprocess

import numpy as np
import pytest

from support import cosim

TRAINED = dict(codes=dict(main=24, post=14, band=5, fine=74, thr=20), flip_flops=[
    dict(name="tautap_logic.u_loop.integ", width=12, value="010010100101"),
    dict(name="u_seq.state", width=3, value="100"),
])


# Trained state

def test_trained_codes_read_and_checked():
    assert cosim.trained_codes(TRAINED) == dict(main=24, post=14, band=5, fine=74, thr=20)
    with pytest.raises(ValueError):
        cosim.trained_codes(dict(TRAINED, codes={k: v for k, v in TRAINED["codes"].items() if k != "fine"}))
    with pytest.raises(ValueError):
        cosim.trained_codes(dict(TRAINED, codes=dict(TRAINED["codes"], band=16)))
    with pytest.raises(ValueError):
        cosim.trained_codes(dict(TRAINED, codes=dict(TRAINED["codes"], main=True)))
    with pytest.raises(ValueError):
        cosim.trained_codes(TRAINED["codes"])


def test_trained_flops_strip_the_top_and_refuse_bad_entries():
    assert cosim.trained_flops(TRAINED) == [("u_loop.integ", 12, "010010100101"), ("u_seq.state", 3, "100")]
    for entry in (dict(name="u_seq.state; $finish", width=3, value="100"),
                  dict(name="u_seq.state", width=3, value="10"),
                  dict(name="u_seq.state", width=3, value="1x0"),
                  dict(name="u_seq.state", width=3)):
        with pytest.raises(ValueError):
            cosim.trained_flops(dict(TRAINED, flip_flops=[entry]))
    with pytest.raises(ValueError):
        cosim.trained_flops(dict(TRAINED, flip_flops=TRAINED["flip_flops"] + TRAINED["flip_flops"][1:]))
    with pytest.raises(ValueError):
        cosim.trained_flops({k: v for k, v in TRAINED.items() if k != "flip_flops"})


# Wrapper

def test_wrapper_preloads_every_flop_and_keeps_reset_high():
    text = cosim.wrapper(TRAINED)
    assert "dut.u_loop.integ = 12'b010010100101;" in text
    assert "dut.u_seq.state = 3'b100;" in text
    assert "rst_n = 1'b1;" in text and "rst_n = 1'b0;" not in text
    assert text.startswith("`timescale")


def test_wrapper_starts_the_prbs_checker_from_reset():
    trained = dict(TRAINED, flip_flops=TRAINED["flip_flops"] + [
        dict(name="tautap_logic.prbs_checker.sync", width=1, value="1"),
        dict(name="tautap_logic.prbs_checker.errors", width=16, value="0000000001000100")])
    text = cosim.wrapper(trained)
    assert "dut.prbs_checker.sync = 1'b0;" in text
    assert "dut.prbs_checker.errors = 16'b0000000000000000;" in text
    assert "dut.u_seq.state = 3'b100;" in text


def test_wrapper_from_reset_has_no_preload():
    text = cosim.wrapper(TRAINED, preload=False)
    assert "dut.u_loop" not in text
    assert re.search(r"rst_n = 1'b0;\s+#[\d.]+ rst_n = 1'b1;", text)


def test_wrapper_ports_follow_the_deck_order():
    text = cosim.wrapper(TRAINED)
    ports = re.findall(r"^\s+(input|output)\s+logic (\w+)", text, re.M)
    assert [name for kind, name in ports if kind == "input"] == cosim.INPUTS
    assert [name for kind, name in ports if kind == "output"] == [p for p, _, _ in cosim.output_ports()]
    assert "assign main3 = main_code[3];" in text
    assert "assign locked0 = locked;" in text


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs iverilog")
def test_wrapper_compiles_around_a_stub(tmp_path):
    stub = tmp_path / "stub.sv"
    ports = ["input logic ref_clk, clk250, clk125, rst_n, hold, reg_write",
             "input logic [7:0] data_in, edge_in", "input logic [1:0] err_in",
             "input logic [5:0] reg_addr", "input logic [15:0] reg_wdata", "output logic [15:0] reg_rdata",
             "output logic [4:0] main_code, post_code", "output logic [3:0] band", "output logic [7:0] fine",
             "output logic [5:0] thr", "output logic [2:0] state, fail_step",
             "output logic locked, prbs_sync", "output logic [15:0] prbs_errors"]
    stub.write_text("`timescale 1ns/1ps\nmodule sub; logic [11:0] integ; endmodule\n"
                    "module seq; logic [2:0] state; endmodule\n"
                    f"module tautap_logic ({', '.join(ports)});\n sub u_loop(); seq u_seq();\nendmodule\n")
    assert cosim.build(tmp_path, TRAINED, sources=[stub], log=lambda text: None) == "logic.vvp"
    assert (tmp_path / "logic.vvp").is_file()


def test_build_reports_a_compile_failure(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.skip("needs iverilog")
    broken = tmp_path / "broken.sv"
    broken.write_text("module tautap_logic (input logic a; endmodule\n")
    with pytest.raises(RuntimeError):
        cosim.build(tmp_path, TRAINED, sources=[broken], log=lambda text: None)


# Deck lines

def test_deck_gives_every_bridge_and_gate_its_delay():
    text = cosim.deck_lines(cosim.trained_codes(TRAINED), 1.8)
    models = re.findall(r"^\.model (\S+) (\S+)(.*)$", text, re.M)
    kinds = {kind for _, kind, _ in models}
    assert kinds == {"adc_bridge", "d_cosim", "d_dlatch", "dac_bridge"}
    for name, kind, rest in models:
        needed = {"adc_bridge": ["rise_delay", "fall_delay"], "d_cosim": ["delay"],
                  "dac_bridge": ["t_rise", "t_fall"],
                  "d_dlatch": [f"{k}_delay" for k in ("data", "enable", "set", "reset", "rise", "fall")]}[kind]
        for key in needed:
            assert re.search(rf"\b{key}=", rest), f"{name} lacks {key}"
    assert 'simulation="ivlng"' in text
    assert "in_low=0.9 in_high=0.9" in text


def test_deck_holds_each_code_bit_at_its_trained_level():
    text = cosim.deck_lines(dict(main=24, post=1, band=8, fine=128, thr=33), 1.8)
    held = dict(re.findall(r"^ahold_(\w+) .* code_hold(\d)$", text, re.M))
    assert len(held) == 28
    assert [held[f"main{k}"] for k in range(5)] == list("00011")
    assert [held[f"post{k}"] for k in range(5)] == list("10000")
    assert [held[f"band{k}"] for k in range(4)] == list("0001")
    assert held["fine7"] == "1" and held["fine0"] == "0"
    assert [held[f"thr{k}"] for k in range(6)] == list("100001")


def test_deck_drives_codes_on_their_blocks_rails():
    text = cosim.deck_lines(cosim.trained_codes(TRAINED), 1.8)
    assert "xdrive_main0 gate_main0 main0 vdda vssa code_driver" in text
    assert "xdrive_fine7 gate_fine7 fine7 vddc vssc code_driver" in text
    order = re.search(r"^alogic \[(.*?)\]\s*\+ \[(.*?)\]", text, re.M | re.S)
    assert order.group(1).split() == [f"sense_{n}" for n in cosim.INPUTS]
    assert order.group(2).split() == [f"logic_{p}" for p, _, _ in cosim.output_ports()]


# Trace

VCD = """$date today $end
$timescale 1 fs $end
$var wire 1 ! logic_live $end
$var wire 1 " logic_fine0 $end
$var wire 1 # logic_fine1 $end
$enddefinitions $end
$dumpvars
0!
0"
0#
$end
#10000
1!
1#
#2000000
1"
#3000000
x#
"""


def test_read_vcd_and_words(tmp_path):
    path = tmp_path / "logic.vcd"
    path.write_text(VCD)
    traces = cosim.read_vcd(path)
    assert cosim.first_output_time(traces) == pytest.approx(10e-12)
    assert cosim.level_at(traces, "logic_fine1", 1e-9) == "1"
    assert cosim.traced_word(traces, "fine", 2, 1e-9) == 2
    assert cosim.traced_word(traces, "fine", 2, 2.5e-9) == 3
    with pytest.raises(ValueError):
        cosim.traced_word(traces, "fine", 2, 3.5e-9)
    with pytest.raises(ValueError):
        cosim.traced_history(traces, "fine", 2)
    path.write_text(VCD.replace("x#", "0#"))
    history = cosim.traced_history(cosim.read_vcd(path), "fine", 2)
    assert [v for _, v in history] == [2, 3, 1]
    assert history[-1][0] == pytest.approx(3e-9)


def test_read_vcd_refuses_missing_and_garbled_traces(tmp_path):
    with pytest.raises(FileNotFoundError):
        cosim.read_vcd(tmp_path / "none.vcd")
    path = tmp_path / "bad.vcd"
    path.write_text(VCD.replace("$timescale 1 fs $end", ""))
    with pytest.raises(ValueError):
        cosim.read_vcd(path)
    path.write_text(VCD.replace("1!", "0!"))
    with pytest.raises(ValueError):
        cosim.first_output_time(cosim.read_vcd(path))


# Code nets

def _levels(codes, vdd=1.8):
    levels = {}
    for key, _, width, _, _ in cosim.CODES:
        for k in range(width):
            levels[f"{key}{k}"] = vdd * ((codes[key] >> k) & 1) + (0.01 if k % 2 else -0.002)
    return levels


def test_codes_from_levels_known_answer():
    codes = dict(main=1, post=16, band=9, fine=200, thr=63)
    assert cosim.codes_from_levels(_levels(codes), 1.8) == codes


def test_codes_from_levels_refuses_a_mid_level():
    levels = _levels(dict(main=1, post=16, band=9, fine=200, thr=63))
    levels["fine3"] = 0.9
    with pytest.raises(ValueError):
        cosim.codes_from_levels(levels, 1.8)
    del levels["fine3"]
    with pytest.raises(KeyError):
        cosim.codes_from_levels(levels, 1.8)


def test_last_settled_levels_skip_a_closing_code_edge():
    print("last settled levels: a run that ends inside a code edge reads the codes before it")
    waves = {"fine0": [0.0, 0.0, 1.8, 1.8, 0.9], "fine1": [1.8, 1.8, 0.0, 0.0, 0.7], "band0": [0.0] * 5}
    assert cosim.last_settled_levels(waves, 1.8) == {"fine0": 1.8, "fine1": 0.0, "band0": 0.0}
    waves["fine1"][3] = 1.0
    assert cosim.last_settled_levels(waves, 1.8) == {"fine0": 1.8, "fine1": 0.0, "band0": 0.0}
    waves = {"fine0": [0.0, 1.8], "fine1": [1.8, 0.0]}
    assert cosim.last_settled_levels(waves, 1.8) == {"fine0": 1.8, "fine1": 0.0}


@pytest.mark.parametrize("waves", [
    {"fine0": [0.9, 1.0], "fine1": [0.0, 0.0]},
    {"fine0": [0.0, 1.8], "fine1": [0.0]},
    {"fine0": [0.0, float("nan")]},
    {},
])
def test_last_settled_levels_refuse_waves_with_no_settled_point(waves):
    with pytest.raises(ValueError):
        cosim.last_settled_levels(waves, 1.8)
