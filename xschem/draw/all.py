import runpy
from pathlib import Path

here = Path(__file__).resolve().parent
for script in sorted(here.glob("*.py")):
    if script.stem not in ("all", "sheet"):
        runpy.run_path(str(script), run_name="__main__")
