"""Store the amplifier's fitted amplify-phase impedance at every corner."""

import json
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
STORE = ROOT / "benches" / "amplifier_network.json"


def main():
    corners = {}
    for corner in CORNERS:
        # Fit the real amplifier and MDAC in the amplify phase at this corner, through signoff
        out = ROOT / "build" / "network" / corner
        fitted = out / "network.json"
        fitted.parent.mkdir(parents=True, exist_ok=True)
        fitted.unlink(missing_ok=True)
        print(f"network: fitting the amplifier at {corner}", flush=True)
        env = dict(os.environ, PIGMET_NETWORK_OUT=str(fitted))
        subprocess.run(["signoff", "sim", "signoff/pigmet.toml", "window", "--corner", corner,
                        "--samples", "0", "--out", str(out)], cwd=ROOT, env=env,
                       stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
        if not fitted.exists():
            sys.exit(f"network: no fit at {corner}, see {out}")
        corners[corner] = json.loads(fitted.read_text())

    # Write the table that the sub-ADC's own configuration reads
    table = {
        "generated": "by benches/amplifier_network.py from the schematic amplifier and MDAC in the amplify phase; do not edit",
        "network": "one side's arm: R0 and Ca in parallel with a series R-L branch and three series R-C branches, ohm, henry and farad",
        "corners": corners,
    }
    STORE.write_text(json.dumps(table, indent=1) + "\n")
    print(f"network: wrote {STORE.relative_to(ROOT)}", flush=True)


if __name__ == "__main__":
    main()
