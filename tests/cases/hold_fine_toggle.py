#!/usr/bin/env python3
"""Writes hold_fine_toggle.dat: a hold run whose CODE stays at 21 while FINE toggles between 106 and 117."""

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, ".."))
from test_measure import synthetic  # noqa: E402

waves = synthetic(200, lambda k: 21, lambda t: 1.2, fine=lambda k: 106 if k % 2 else 117)
names = [name for name in waves if name != "vload_sense#branch"]
rows = list(zip(*(waves[name] for name in names)))

# VOUT is flat, so only the rows beside a logic edge and every 20th are kept
digital = [index for index, name in enumerate(names) if name not in ("time", "vout", "vin")]
kept = [row for index, row in enumerate(rows)
        if index % 20 == 0 or index == len(rows) - 1
        or any(row[column] != rows[max(index - 1, 0)][column] or row[column] != rows[min(index + 1, len(rows) - 1)][column]
               for column in digital)]
with open(os.path.join(HERE, "hold_fine_toggle.dat"), "w") as file:
    file.write(" ".join(names) + "\n")
    for row in kept:
        file.write(" ".join(f"{value:.9g}" for value in row) + "\n")
