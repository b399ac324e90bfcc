"""Datasheet timing diagrams, drawn from the sequencer itself."""
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DOC = os.path.join(ROOT, "doc", "datasheet.md")
OUT = os.path.join(ROOT, "build", "timing")
START = "<!-- timing: made by doc/timing.py; do not edit by hand -->"
END = "<!-- end of timing -->"
FIRST, LAST = -2, 106  # counts drawn, from the row's count 0

# two rows back to back: an adaptive one that takes gain 8, then a
# calibration row at forced gain 8 whose drop is above VTH (OVR)
BENCH = r"""
`timescale 1ns / 1ps
module timing_tb;
  logic clk = 1'b0, rst_n = 1'bx, pd = 1'b1, row_start = 1'b0, dec = 1'b0, cal = 1'b0;
  logic [1:0] gmode = 2'b00;
  logic p1, p2, g1, az, ref_on, lat, sh, pd_a, pix_rst, pix_tx, gain, valid, ready, miss, tst, ovr;
  seq u (.*);
  always #25 clk = ~clk;
  // the comparator: DEC 20 ns after LAT, gain 8 in the first row only
  int row = 0;
  always @(posedge lat) dec <= #20 (row == 1);
  always @(posedge az) dec <= 1'b0;
  // print every count, half a clock after its edge
  always @(negedge clk)
    $display("t %0d %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b", $time / 50, row_start,
             pix_rst, p1, az, p2, pix_tx, ref_on, lat, g1, sh, valid, gain, tst, ovr, ready);
  initial begin
    #1 rst_n = 1'b0;
    #10 rst_n = 1'b1;
    repeat (4) @(negedge clk);
    pd = 1'b0;
    repeat (70) @(negedge clk);
    #1 row_start = 1'b1; row = 1;
    @(negedge clk) #1 row_start = 1'b0;
    repeat (103) @(negedge clk);
    #1 row_start = 1'b1; gmode = 2'b10; cal = 1'b1; row = 2;
    @(negedge clk) #1 row_start = 1'b0; gmode = 2'b00; cal = 1'b0;
    repeat (120) @(negedge clk);
    $finish;
  end
endmodule
"""
NAMES = ["ROW_START", "PIX_RST", "P1", "AZ", "P2", "PIX_TX", "REF", "LAT", "G1", "SH",
         "VALID", "GAIN", "TST", "OVR", "READY"]
ADAPTIVE = ["ROW_START", "PIX_RST", "AZ", "P1", "P2", "PIX_TX", "REF", "LAT", "G1", "SH",
            "VALID", "GAIN", "READY"]
CAL = ["ROW_START", "PIX_RST", "PIX_TX", "TST", "G1", "VALID", "GAIN", "OVR"]


def simulate():
    os.makedirs(OUT, exist_ok=True)
    tb = os.path.join(OUT, "timing_tb.sv")
    with open(tb, "w") as f:
        f.write(BENCH)
    vvp = os.path.join(OUT, "timing_tb.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", vvp, os.path.join(ROOT, "rtl/seq.sv"), tb], check=True)
    run = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True, check=True)
    rows = []
    for line in run.stdout.splitlines():
        w = line.split()
        if w and w[0] == "t":
            rows.append((int(w[1]), dict(zip(NAMES, w[2:]))))
    return rows


def draw(rows, start, names, title):
    """One character a count: '~' high, '_' low; each row starts at its ROW_START's edge."""
    seg = [v for c, v in rows if start + FIRST <= c <= start + LAST]
    if len(seg) != LAST - FIRST + 1:
        sys.exit("timing: the run is shorter than the diagram")
    ruler = [" "] * len(seg)
    for n in (0, 10, 20, 30, 40, 50, 60, 70, 80, 90, 100):
        label = str(n)
        for i, ch in enumerate(label):
            if n - FIRST + i < len(ruler):
                ruler[n - FIRST + i] = ch
    lines = [title, "", "```", f"{'count':10} {''.join(ruler)}"]
    for name in names:
        sigs = name.split(", ")
        bits = [seg[k][sigs[0]] for k in range(len(seg))]
        for other in sigs[1:]:
            if any(seg[k][other] != bits[k] for k in range(len(seg))):
                sys.exit(f"timing: {name} differ")
        lines.append(f"{name:10} " + "".join("~" if b == "1" else "_" for b in bits))
    lines.append("```")
    return lines


def main():
    rows = simulate()
    starts = [c for c, v in rows if v["ROW_START"] == "1"]
    if len(starts) != 2:
        sys.exit(f"timing: {len(starts)} requests, not 2")
    # each line holds a clock period from its rising edge: count 0's edge accepts ROW_START
    r1, r2 = starts
    text = ["Drawn by `doc/timing.py` from `rtl/seq.sv` in Icarus: one character a count (50 ns),",
            "from two counts before the row's count 0; each character is the level through the",
            "period after that count's rising edge. ROW_START is shown in the period that the",
            "edge of count 0 samples it in.", ""]
    text += draw(rows, r1, ADAPTIVE, "An adaptive row that takes gain 8 (DEC 20 ns after LAT):")
    text += [""]
    text += draw(rows, r2, CAL, "The next row, a calibration row at GMODE 10 on a drop above VTH (DEC low):")
    doc = open(DOC).read()
    if START not in doc or END not in doc:
        sys.exit("timing: the datasheet has no timing markers")
    head, rest = doc.split(START, 1)
    _, tail = rest.split(END, 1)
    with open(DOC, "w") as f:
        f.write(head + START + "\n\n" + "\n".join(text) + "\n\n" + END + tail)


if __name__ == "__main__":
    main()
