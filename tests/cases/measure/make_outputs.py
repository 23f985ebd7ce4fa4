"""ngspice outputs of an RC step (rc_*.rawfile, rc_wrdata*.txt) for test_measure"""

import shutil
import subprocess
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent

# The raw files are named .rawfile because .gitignore hides *.raw.
DECK = """* rc step for the output readers
V1 in 0 PULSE(0 1 10u 1u 1u 1 2)
R1 in out 1k
C1 out 0 100n
.control
tran 10u 400u
write rc_binary.rawfile v(in) v(out)
wrdata rc_wrdata.txt v(in) v(out)
set wr_vecnames
wrdata rc_wrdata_vecnames.txt v(in) v(out)
set wr_singlescale
wrdata rc_wrdata_named.txt v(in) v(out)
unset wr_vecnames
wrdata rc_wrdata_single.txt v(in) v(out)
set filetype=ascii
write rc_ascii.rawfile v(in) v(out)
.endc
.end
"""

OUTPUTS = ["rc_binary.rawfile", "rc_ascii.rawfile", "rc_wrdata.txt", "rc_wrdata_vecnames.txt",
           "rc_wrdata_named.txt", "rc_wrdata_single.txt"]


def main():
    with tempfile.TemporaryDirectory() as folder:
        # run the deck
        print("running the RC step in ngspice")
        (Path(folder) / "rc.sp").write_text(DECK)
        subprocess.run(["ngspice", "-b", "rc.sp"], cwd=folder, check=True, capture_output=True)

        # copy the outputs
        for name in OUTPUTS:
            shutil.copy(Path(folder) / name, HERE / name)
            print(f"wrote {name} ({(HERE / name).stat().st_size} bytes)")


if __name__ == "__main__":
    main()
