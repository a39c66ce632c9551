#!/usr/bin/env python3
"""Trim at 27 C by a successive-approximation search on the channel's DC output, then the residual at -40 and 85 C."""

import os
import re
import subprocess
import sys
from pathlib import Path

from measure import BadData, report

ROOT = Path(__file__).resolve().parents[1]
SPAN = 2e-3  # the dc sweep of vd, -1 mV to +1 mV

DECK = """trim drift
.include {header}
.include {netlist}
.include {root}/benches/levels.sp
.include {root}/benches/frame_static.sp
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
* KLU solves each operating point in about a third of the time, with the same figures
.options klu

.control
* The code and cal are static sources in the frame, so the search alters them
* and the deck is expanded once.
option temp=27.0
op
let supply = v(vdd)
set supply = "$&supply"
alter vcal dc = $supply
alter vb6 dc = 0
set code = 0
set index = 6
foreach weight 64 32 16 8 4 2 1
  alter vb$index dc = $supply
  op
  if v(outp) - v(outn) > 0
    let trial = $code + $weight
    set code = "$&trial"
  else
    alter vb$index dc = 0
  end
  let next = $index - 1
  set index = "$&next"
end
echo "trim_code = $code"

alter vcal dc = 0
foreach celsius 27.0 -40.0 85.0
  option temp=$celsius
  dc vd -1e-3 1e-3 2e-3
  let low = v(outp)[0] - v(outn)[0]
  let high = v(outp)[1] - v(outn)[1]
  echo "sweep $celsius $&low $&high"
end
.endc
.end
"""


def residual_uv(low, high, span=SPAN):
    """Input-referred output at zero input, from the ends of a symmetric sweep of the input."""
    gain = (high - low) / span
    if gain <= 0:
        raise BadData(f"the DC gain is {gain:g}, not positive")
    return (low + high) / 2 / gain * 1e6


def sweeps(log):
    """{temperature: (low, high)} from the lines that the deck echoes."""
    found = {}
    for line in log.splitlines():
        if line.startswith("sweep "):
            fields = line.split()
            if len(fields) != 4:
                raise BadData(f"garbled line: {line!r}")
            try:
                found[round(float(fields[1]))] = (float(fields[2]), float(fields[3]))
            except ValueError:
                raise BadData(f"garbled line: {line!r}") from None
    missing = {27, -40, 85} - set(found)
    if missing:
        raise BadData(f"no sweep at {sorted(missing)} C")
    return found


def figures(log):
    code = re.search(r"(?m)^trim_code = (\d+)$", log)
    if not code:
        raise BadData("no trim code in the log")
    found = sweeps(log)
    return {
        "trim_code": int(code[1]),
        "residual_trim_uv": residual_uv(*found[27]),
        "residual_cold_uv": residual_uv(*found[-40]),
        "residual_hot_uv": residual_uv(*found[85]),
    }


def run():
    folder = Path(os.environ["SIGNOFF_DIR"])
    deck = folder / "drift.sp"
    deck.write_text(DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    (folder / "drift.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?mi)^(error|.*simulation\(s\) aborted)", done.stdout):
        raise BadData(f"ngspice failed; see {folder / 'drift.log'}")
    return figures(done.stdout)


if __name__ == "__main__":
    sys.exit(report(run, (OSError,)))
