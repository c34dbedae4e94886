# ------------------------------------------------------------------
# pcells.py                 devices placed from the kit's PCells
# ------------------------------------------------------------------
# Magic's npn13G2 generator writes GDS that the kit's DRC deck refuses, so
# these devices come from the SG13_dev PCells through klayout.db and are
# read into Magic after `gds readonly true`.
import os
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from sailet import gds, kit

LIBRARY = "SG13_dev"


@dataclass(frozen=True)
class Pcell:
    name: str
    pcell: str
    params: dict = field(default_factory=dict)

    def gds(self, build):
        return (Path(build) / "pcells" / f"{self.name}.gds").resolve()


PCELLS = {cell.name: cell for cell in [
    Pcell("npn13g2_nx1", "npn13G2", {"Nx": 1}),
    Pcell("npn13g2_nx4", "npn13G2", {"Nx": 4}),
]}

PLACE = """\
import klayout.db as kdb
layout = kdb.Layout()
top = layout.create_cell({name!r})
device = layout.create_cell({pcell!r}, {library!r}, {params!r})
if device is None:
    raise SystemExit("no PCell {pcell} in {library}")
top.insert(kdb.CellInstArray(device.cell_index(), kdb.Trans()))
top.flatten(True)
options = kdb.SaveLayoutOptions()
options.add_cell(top.cell_index())
layout.write({path!r}, options)
"""


def build(name, out):
    """Write build/pcells/NAME.gds, one flat top cell NAME, and return its path."""
    cell = PCELLS.get(name)
    if cell is None:
        raise kit.KitError(f"no PCell entry {name!r}")
    path = cell.gds(out)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.unlink(missing_ok=True)
    env = dict(os.environ, KLAYOUT_PATH=str(kit.pdk_root() / "libs.tech" / "klayout"))
    with tempfile.TemporaryDirectory() as work:
        script = Path(work) / "place.py"
        script.write_text(PLACE.format(name=name, pcell=cell.pcell, library=LIBRARY,
                                       params=cell.params, path=str(path)))
        env.setdefault("HOME", work)
        # The kit's PCell library writes its preprocessed modules under fixed names in
        # TMPDIR, so two runs sharing one TMPDIR remove each other's files.
        env["TMPDIR"] = work
        result = subprocess.run(["klayout", "-zz", "-r", str(script)], cwd=work, env=env,
                                stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
    if result.returncode != 0 or not path.is_file():
        raise RuntimeError(f"klayout did not place {name}: {(result.stdout + result.stderr).strip()[-300:]}")
    return path


def pins(path):
    """Bounding box and pin boxes (um) of a placed npn13G2: C and B on Metal1, E on Metal2."""
    layout = gds.read(path)
    top = layout.top_cell()

    def boxes(layer):
        region = gds.layer_region(layout, top, layer)
        return sorted((box.left * layout.dbu, box.bottom * layout.dbu, box.right * layout.dbu, box.top * layout.dbu)
                      for box in (polygon.bbox() for polygon in region.each()))

    metal1, metal2 = boxes((8, 2)), boxes((10, 2))
    if len(metal1) != 2 or len(metal2) != 1:
        raise kit.KitError(f"{path.name}: expected two Metal1 pins and one Metal2 pin, "
                           f"found {len(metal1)} and {len(metal2)}")
    lower, upper = sorted(metal1, key=lambda box: box[1])
    box = top.dbbox()
    return {"bbox": (box.left, box.bottom, box.right, box.top), "C": upper, "B": lower, "E": metal2[0]}
