# ------------------------------------------------------------------
# cell.py                   common views of every drawn cell
# ------------------------------------------------------------------
import math
import os
import subprocess
import tempfile
from pathlib import Path

import jinja2

from sailet import kit

TEMPLATES = Path(__file__).parent / "templates"

_env = jinja2.Environment(
    loader=jinja2.FileSystemLoader(TEMPLATES),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
    trim_blocks=True,
    lstrip_blocks=True,
)


# Wide devices are drawn in fingers of at most this width, as a layout
# would draw them. A single wide finger carries twice the drain junction
# of a folded device, enough to shrink a 2.4 GHz clock pulse at ss_hot.
FINGER_W_MAX = 4.0


def fingers(width, most=FINGER_W_MAX):
    """Finger count for a device of this total width: the fewest of at most `most` um on the grid."""
    count = max(1, math.ceil(width / most - 1e-9))
    while not kit.on_grid(round(width / count, 6)) and count < kit.MOS_FINGER_MAX:
        count += 1
    if not kit.on_grid(round(width / count, 6)):
        raise kit.KitError(f"W = {width} um splits into no fingers on the {kit.GRID_NM} nm grid")
    return count


_env.globals["fingers"] = fingers


class Schematic:
    """A sized block with a netlist and no layout yet: subclasses give `name`, `template` and `check()`."""

    kit_name = kit.NAME

    def netlist(self):
        kit.check_kit(self.kit_name)
        self.check()
        return _env.get_template(self.template).render(cell=self.name, size=self)

    def write(self, build):
        """Write build/netlist/NAME.spice, or raise KitError before anything is written."""
        text = self.netlist()
        path = Path(build) / "netlist" / f"{self.name}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        return {"netlist": path}


class Cell(Schematic):
    """A sized cell with a layout: subclasses add `draw()`."""

    def views(self):
        """The netlist and the Magic script, or KitError before anything is written."""
        return self.netlist(), self.draw()

    def prepare(self, build):
        """Build what the script reads, such as placed PCells; nothing for most cells."""

    def write(self, build):
        """Write build/netlist/NAME.spice and build/magic/NAME.tcl, and name the GDS that the script writes."""
        kit.check_kit(self.kit_name)
        self.check()
        self.prepare(build)
        netlist, script = self.views()
        build = Path(build)
        paths = {
            "netlist": build / "netlist" / f"{self.name}.spice",
            "script": build / "magic" / f"{self.name}.tcl",
        }
        gds = (build / "gds" / f"{self.name}.gds").resolve()
        for path in paths.values():
            path.parent.mkdir(parents=True, exist_ok=True)
        gds.parent.mkdir(parents=True, exist_ok=True)
        paths["netlist"].write_text(netlist)
        paths["script"].write_text(script.finish(gds))
        paths["gds"] = gds
        return paths


def run_magic(script_path, log_path=None, gds_path=None):
    """Run one Magic script in batch; fail on a Tcl error or, where given, a GDS it did not write."""
    script_path = Path(script_path).resolve()
    if gds_path:
        Path(gds_path).unlink(missing_ok=True)
    with tempfile.TemporaryDirectory() as work:
        # Magic crashes where HOME is unset, so the run gets its own folder as HOME.
        env = dict(os.environ, HOME=os.environ.get("HOME") or work)
        result = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), str(script_path)],
            cwd=work, env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600,
        )
    output = result.stdout + result.stderr
    if log_path:
        Path(log_path).write_text(output)
    failed = [line for line in output.splitlines() if line.startswith(("Error", "invalid command"))]
    if result.returncode != 0 or failed:
        raise RuntimeError(f"magic failed on {script_path.name}: {failed[:3] or result.returncode}")
    if gds_path and not Path(gds_path).is_file():
        raise RuntimeError(f"magic wrote no {Path(gds_path).name} from {script_path.name}")
    return output
