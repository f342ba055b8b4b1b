"""Figures of the sp bench from the S-parameters it wrote."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from dpa_measure import sparams  # noqa: E402

network = sparams.read_network(Path(os.environ["SIGNOFF_DIR"]) / "sp.sdata")
for name, value in sparams.figures(network).items():
    print(f"{name} = {value:.6g}")
