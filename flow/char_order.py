"""char_order.py LAB...: the labs, most characterization work first, so that `make -j` starts the long
jobs first and ends on short ones. Work ~ transistors (cell.cdl) x outputs x inputs x 2^(inputs-1)
(the arcs with their side states, cell.stick's input/output lines). Only the order of jobs."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def weight(lab):
    d = ROOT / "labs" / lab
    devices = sum(1 for l in (d / "cell.cdl").read_text().splitlines() if l[:1] in "Mm")
    pins = {"input": 0, "output": 0}
    for line in (d / "cell.stick").read_text().splitlines():
        w = line.split("#")[0].split()
        if w and w[0] in pins:
            pins[w[0]] += len(w) - 1
    n = pins["input"]
    return devices * pins["output"] * n * 2 ** max(n - 1, 0)


if __name__ == "__main__":
    print(" ".join(sorted(sys.argv[1:], key=lambda l: (-weight(l), l))))
