"""Reset test of the controller in Icarus"""

import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
SOURCES = (
    "nemtrak_pkg.sv",
    "nemtrak_sync.sv",
    "nemtrak_reset_sync.sv",
    "nemtrak_fb_counter.sv",
    "nemtrak_watchdog.sv",
    "nemtrak_window.sv",
    "nemtrak_regs.sv",
    "nemtrak_sequencer.sv",
    "nemtrak_ctrl.sv",
)
OUTPUTS = (
    ("reg_rdata", 8), ("band_t", 7), ("nsel", 3), ("dac_t", 7), ("ring_en", 1), ("div_en", 1),
    ("div_hold", 1), ("cp_en", 1), ("gear", 1), ("inj_en", 1), ("preset", 1), ("ref_lost", 1),
    ("locked", 1), ("cal_fail", 1),
)
CASES = {"plain": 0, "test_entry": 1}
LINE = re.compile(r"^sample (\d+) (\w+) ([01xzXZ]+)$")
DONE = "done"

TESTBENCH = """\
`timescale 1ps/1ps
module reset_tb;
  logic clk = 1'b0;
  logic fb = 1'b0;
  logic rst_n;
  logic early = 1'b0;
  logic late = 1'b0;
  logic [7:0] reg_addr = 8'h02;
  logic [7:0] reg_wdata = 8'h00;
  logic reg_we = 1'b0;
  wire [7:0] reg_rdata;
  wire [6:0] band_t, dac_t;
  wire [2:0] nsel;
  wire ring_en, div_en, div_hold, cp_en, gear, inj_en, preset, ref_lost, locked, cal_fail;

  nemtrak_ctrl dut (
    .clk(clk), .rst_n(rst_n), .fb(fb), .early(early), .late(late),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
    .test_en(1'b@TEST@), .test_band(3'd3), .test_code(3'd5), .test_mult(3'd4),
    .band_t(band_t), .nsel(nsel), .dac_t(dac_t), .ring_en(ring_en), .div_en(div_en),
    .div_hold(div_hold), .cp_en(cp_en), .gear(gear), .inj_en(inj_en), .preset(preset),
    .ref_lost(ref_lost), .locked(locked), .cal_fail(cal_fail));

  always #6667 clk = ~clk;

  // Run fb only where the divider is not held
  always #6500 if (!@TEST@) fb = ~fb;

  task automatic sample;
@SAMPLES@
  endtask

  initial begin
    rst_n = 1'b0;
    #1 sample();
    repeat (4) @(posedge clk) #100 sample();
    #3000 rst_n = 1'b1;
    repeat (120) @(posedge clk) #100 sample();
    $display("@DONE@");
    $finish;
  end
endmodule
"""


class ResetTestError(RuntimeError):
    pass


def testbench(test_entry):
    samples = "\n".join(f'    $display("sample %0t {name} %b", $time, {name});' for name, _ in OUTPUTS)
    return (TESTBENCH.replace("@TEST@", str(test_entry)).replace("@SAMPLES@", samples)
            .replace("@DONE@", DONE))


def count_unknowns(text, outputs=OUTPUTS):
    """Output bits that are x or z in at least one sample, by output"""
    widths = dict(outputs)
    unknown = {name: set() for name in widths}
    seen = {name: 0 for name in widths}
    finished = False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or "$finish called at" in line:
            continue
        if line == DONE:
            finished = True
            continue
        match = LINE.match(line)
        if not match:
            raise ResetTestError(f"line {number} not understood: {line!r}")
        name, bits = match.group(2), match.group(3).lower()
        if name not in widths:
            raise ResetTestError(f"line {number} names no output: {name}")
        if len(bits) != widths[name]:
            raise ResetTestError(f"line {number}: {name} has {len(bits)} bits, expected {widths[name]}")
        seen[name] += 1
        for position, bit in enumerate(reversed(bits)):
            if bit in "xz":
                unknown[name].add(position)
    if not finished:
        raise ResetTestError("simulation did not finish")
    missing = [name for name, count in seen.items() if count == 0]
    if missing:
        raise ResetTestError(f"no samples of {', '.join(missing)}")
    if len(set(seen.values())) != 1:
        raise ResetTestError("outputs sampled unequally often")
    return {name: len(bits) for name, bits in unknown.items()}


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise ResetTestError(f"{name} not found on PATH")
    return path


def simulate(test_entry, folder):
    """Compile the RTL with the testbench and return the simulation's output"""
    iverilog, vvp = tool("iverilog"), tool("vvp")
    bench = folder / f"reset_tb_{test_entry}.sv"
    image = folder / f"reset_tb_{test_entry}.vvp"
    bench.write_text(testbench(test_entry))
    sources = [str(RTL / name) for name in SOURCES]
    compiled = subprocess.run([iverilog, "-g2012", "-o", str(image), *sources, str(bench)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise ResetTestError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")
    ran = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True, timeout=120)
    if ran.returncode != 0:
        raise ResetTestError(f"vvp failed:\n{ran.stdout}{ran.stderr}")
    return ran.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--keep", type=Path, help="folder for the testbench and its image")
    args = parser.parse_args(argv)
    try:
        with tempfile.TemporaryDirectory() as scratch:
            folder = args.keep or Path(scratch)
            folder.mkdir(parents=True, exist_ok=True)
            total = 0
            for case, test_entry in CASES.items():
                print(f"simulating reset, {case}", flush=True)
                unknown = count_unknowns(simulate(test_entry, folder))
                for name, count in unknown.items():
                    if count:
                        print(f"  {name}: {count} unknown bits")
                case_total = sum(unknown.values())
                print(f"  {case}: {case_total} unknown output bits")
                total += case_total
    except (ResetTestError, OSError, subprocess.TimeoutExpired) as error:
        print(f"reset test failed: {error}", file=sys.stderr)
        return 1
    print(f"reset_unknowns = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
