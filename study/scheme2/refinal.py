# ==========================================================================
# refinal.py : bench figures again with the dc bench's ON currents
# ==========================================================================

import re
import shutil
import sys
from pathlib import Path

from scout_pixel.figures.__main__ import main as figures
from scout_pixel.waves import read_log

# Under ngspice's hsa behaviour the operating point of the study cell can
# stop with the local cascode gate CL off VCASC by tens of millivolts, so
# the bench's ifinal lines are replaced by the dc bench's currents of the
# same subpixel near the generator, which the transient settles to.


def main(run, dc, bench, out):
    run, out = Path(run), Path(out)
    currents = read_log(Path(dc) / "run.log")
    if out.exists():
        shutil.rmtree(out)
    shutil.copytree(run, out)
    log = out / "run.log"
    text = log.read_text()
    for subpixel in ("a", "b"):
        value = currents[f"ion_{subpixel}_near_ua"]
        pattern = rf"^(ifinal_(?:\w+_)?{subpixel}_ua)\s*=\s*\S+"
        text = re.sub(pattern, lambda found: f"{found.group(1)} = {value:.6g}", text, flags=re.M)
    log.write_text(text)
    return figures([bench, str(out)])


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
