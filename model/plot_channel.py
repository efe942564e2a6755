"""Channel loss plot, written to doc/channel_loss.png"""

import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import channel  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "doc" / "channel_loss.png"

DECK = """* HEISS channel sweep
.include bench/heiss_channel.sp
Vsrc src 0 dc 0 ac 1
Rsrc src near 50
Xchannel near far heiss_channel
Rload far 0 50
.control
set num_threads=1
ac lin 8000 5meg 40g
let s21 = 2*v(far)/v(src)
wrdata {folder}/s21.txt s21
.endc
.end
"""


def main():
    # sweep the channel between 50 ohm ends
    binary = shutil.which("ngspice")
    if not binary:
        sys.exit("ngspice is not on the PATH")
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder) / "sweep.sp"
        deck.write_text(DECK.format(folder=folder))
        print("running ngspice .ac sweep", flush=True)
        run = subprocess.run([binary, "-b", str(deck)], cwd=ROOT, capture_output=True, text=True)
        if run.returncode != 0:
            sys.exit(f"ngspice failed:\n{run.stdout}\n{run.stderr}")
        freq, s21 = channel.s21_from_export(Path(folder) / "s21.txt")

    # pulse response of one UI
    time, wave = channel.pulse_response(freq, s21, width=500e-12, edge=20e-12)
    loss = channel.loss_db(freq, s21, 1e9)
    print(f"loss at 1 GHz {loss:.3f} dB, pulse peak {wave.max():.3f}", flush=True)

    # draw both panels
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    shown = freq <= 10e9
    left.plot(freq[shown] / 1e9, -20 * np.log10(np.abs(s21[shown])), color="tab:blue")
    left.plot([1], [loss], "o", color="tab:red")
    left.annotate(f"{loss:.2f} dB at 1 GHz", (1, loss), textcoords="offset points", xytext=(8, -4))
    left.set_xlabel("frequency (GHz)")
    left.set_ylabel("insertion loss (dB)")
    left.invert_yaxis()
    left.grid(alpha=0.3)

    window = (time > -0.5e-9) & (time < 4e-9)
    right.plot(time[window] * 1e9, wave[window], color="tab:blue")
    right.set_xlabel("time from pulse centre (ns)")
    right.set_ylabel("response to a 1 V, 500 ps pulse (V)")
    right.grid(alpha=0.3)

    figure.tight_layout()
    figure.savefig(OUTPUT, metadata={"Title": "HEISS channel loss", "Software": "model/plot_channel.py"})
    print(f"wrote {OUTPUT.relative_to(ROOT)}", flush=True)


if __name__ == "__main__":
    main()
