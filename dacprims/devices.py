import hashlib
import json
import math
import os
import shutil
import subprocess
import tempfile
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from dacprims import kits
from dacprims.errors import DeviceError

CACHE = Path(os.environ.get("DACPRIMS_BUILD", "build")) / "devices"

MAGIC_SCRIPT = r"""
proc same_value {a b} {
    if {[string is double -strict $a] && [string is double -strict $b]} {
        return [expr {abs($a - $b) < 1e-9}]
    }
    return [expr {$a eq $b}]
}

proc make_device {key library type asked out} {
    set parameters [magic::gencell_defaults $type $library $asked]
    if {[catch {set checked [${library}::${type}_check $parameters]} message]} {
        puts "DACPRIMS REFUSED $key $message"
        return
    }
    set defaults [${library}::${type}_defaults]
    foreach {name value} $asked {
        if {![dict exists $defaults $name]} {
            puts "DACPRIMS REFUSED $key unknown parameter $name"
            return
        }
        if {![same_value [dict get $checked $name] $value]} {
            puts "DACPRIMS REFUSED $key $name=$value changed to [dict get $checked $name]"
            return
        }
    }
    set cellname ${type}_${key}
    cellname create $cellname
    pushstack $cellname
    set failed [catch {${library}::${type}_draw $checked} message]
    popstack
    if {$failed} {
        puts "DACPRIMS REFUSED $key draw failed: $message"
        return
    }
    load $cellname
    gds write $out
    puts "DACPRIMS WROTE $key"
}
"""

KLAYOUT_SCRIPT = r"""
import json
import pya

for job in json.load(open(jobs)):
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = technology
    device = layout.create_cell(job["pcell"], library, job["params"])
    if device is None:
        print(f"DACPRIMS REFUSED {job['key']} no PCell {job['pcell']} in {library}")
        continue
    drawn = device.pcell_parameters_by_name()
    changed = [name for name, value in job["params"].items() if str(drawn.get(name)) != value]
    if changed:
        print(f"DACPRIMS REFUSED {job['key']} the PCell changed {', '.join(changed)}")
        continue
    static = layout.create_cell(f"{job['pcell']}_{job['key']}")
    static.copy_tree(device)
    static.flatten(True)
    static.write(job["out"])
    print(f"DACPRIMS WROTE {job['key']}")
"""


@dataclass(frozen=True)
class Request:
    kit: str
    kind: str
    params: tuple
    recipe: str = ""

    @classmethod
    def make(cls, kit, kind, recipe="", **params):
        values = {name: round(float(value), 4) if isinstance(value, (int, float)) else value
                  for name, value in params.items()}
        return cls(kit, kind, tuple(sorted(values.items())), recipe)

    @property
    def key(self):
        # the kit's folder and version, the generator and its fixed options are part of the key,
        # so a device of another kit or recipe is drawn again
        text = json.dumps([self.kit, self.kind, self.params, self.recipe])
        return hashlib.sha256(text.encode()).hexdigest()[:16]

    def describe(self):
        values = " ".join(f"{name}={value}" for name, value in self.params)
        return f"{self.kit} {self.kind} ({values})"


@dataclass
class Batch:
    kit: str
    requests: dict = field(default_factory=dict)
    processes: int = 0
    hits: int = 0
    seconds: float = 0.0

    def ask(self, kind, **params):
        kit = kits.load(self.kit)
        if kind not in kit.DEVICES:
            raise DeviceError(f"{self.kit} has no device kind {kind!r}; it has {', '.join(kit.DEVICES)}")
        device = kit.DEVICES[kind]
        recipe = json.dumps([kits.identity(kit), device["generator"], device["options"]], sort_keys=True)
        request = Request.make(self.kit, kind, recipe, **params)
        # sizes are checked on every request, since a device in the cache may predate a raised minimum
        check_sizes(kit, request)
        self.requests.setdefault(request.key, request)
        return request

    def path(self, request):
        return CACHE / request.kit / f"{request.key}.gds"

    def generate(self):
        start = time.monotonic()
        missing = [r for r in self.requests.values() if not self.path(r).exists()]
        self.hits += len(self.requests) - len(missing)
        if missing:
            kit = kits.load(self.kit)
            with tempfile.TemporaryDirectory(prefix="dacprims-devices-") as scratch:
                scratch = Path(scratch)
                if kit.GENERATOR == "magic":
                    self._run_magic(kit, missing, scratch)
                else:
                    self._run_klayout(kit, missing, scratch)
                self.processes += 1
                self._store(missing, scratch)
        self.seconds += time.monotonic() - start

    def _refusals(self, output):
        refused = {}
        for line in output.splitlines():
            if line.startswith("DACPRIMS REFUSED "):
                key, _, message = line[len("DACPRIMS REFUSED "):].partition(" ")
                refused[key] = message
        if refused:
            text = "; ".join(
                f"{self.requests[key].describe()}: {message}" for key, message in refused.items()
            )
            raise DeviceError(f"the device generator refused {text}")

    def _store(self, requests, scratch):
        for request in requests:
            written = scratch / f"{request.key}.gds"
            if not written.exists():
                raise DeviceError(f"no layout came back for {request.describe()}")
            check_not_empty(written, request)
        for request in requests:
            target = self.path(request)
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(scratch / f"{request.key}.gds", target.with_suffix(".part"))
            target.with_suffix(".part").replace(target)
            target.with_suffix(".json").write_text(
                json.dumps({"kit": request.kit, "kind": request.kind, "params": dict(request.params)}) + "\n"
            )

    def _run_klayout(self, kit, requests, scratch):
        if shutil.which("klayout") is None:
            raise DeviceError("klayout is not on PATH; device generation needs it")
        jobs = []
        for request in requests:
            device = kit.DEVICES[request.kind]
            params = {name: str(value) for name, value in device["options"].items()}
            for name, value in request.params:
                params[name] = f"{value}u" if name in device["sizes"] else str(value)
            jobs.append({
                "key": request.key,
                "pcell": device["generator"],
                "params": params,
                "out": str(scratch / f"{request.key}.gds"),
            })
        (scratch / "jobs.json").write_text(json.dumps(jobs))
        (scratch / "generate.py").write_text(KLAYOUT_SCRIPT)
        # the kit's PCell library writes and deletes fixed-name files in the temporary folder
        # while it loads, so two generators at once break each other's; each gets its own
        environment = dict(os.environ, KLAYOUT_PATH=str(kits.pdk_root() / kit.KLAYOUT_PATH), TMPDIR=str(scratch))
        run = subprocess.run(
            ["klayout", "-zz", "-rd", f"jobs={scratch / 'jobs.json'}",
             "-rd", f"technology={kit.TECHNOLOGY}", "-rd", f"library={kit.PCELL_LIBRARY}",
             "-r", str(scratch / "generate.py")],
            cwd=scratch, capture_output=True, text=True, timeout=600, env=environment,
        )
        output = run.stdout + run.stderr
        self._refusals(output)
        if run.returncode != 0:
            raise DeviceError(f"klayout exited with {run.returncode}:\n{output[-2000:]}")

    def _run_magic(self, kit, requests, scratch):
        if shutil.which("magic") is None:
            raise DeviceError("magic is not on PATH; device generation needs it")
        magicrc = kits.pdk_root() / kit.MAGICRC
        lines = [MAGIC_SCRIPT]
        for request in requests:
            device = kit.DEVICES[request.kind]
            asked = dict(device["options"])
            asked.update(dict(request.params))
            pairs = " ".join(f"{name} {value}" for name, value in asked.items())
            lines.append(
                f"make_device {request.key} {kit.GENERATOR_LIBRARY} {device['generator']} "
                f"{{{pairs}}} {scratch / (request.key + '.gds')}"
            )
        lines.append("quit -noprompt")
        script = scratch / "generate.tcl"
        script.write_text("\n".join(lines) + "\n")
        run = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), str(script)],
            cwd=scratch, capture_output=True, text=True, timeout=600,
        )
        output = run.stdout + run.stderr
        self._refusals(output)
        if run.returncode != 0:
            raise DeviceError(f"magic exited with {run.returncode}:\n{output[-2000:]}")

    def cell(self, layout, request):
        path = self.path(request)
        if not path.exists():
            raise DeviceError(f"{request.describe()} was asked for after the batch was generated")
        source = db.Layout()
        source.read(str(path))
        top = source.top_cell()
        if layout.has_cell(top.name):
            return layout.cell(top.name)
        cell = layout.create_cell(top.name)
        cell.copy_tree(top)
        return cell


def check_sizes(kit, request):
    device = kit.DEVICES[request.kind]
    params = dict(request.params)
    for name in device["sizes"]:
        value = params.get(name)
        if name in params and (isinstance(value, bool) or not isinstance(value, (int, float))
                               or not math.isfinite(value) or value <= 0):
            raise DeviceError(f"{request.describe()}: {name}={value!r} is not a finite positive size")
    # the IHP PCells draw a finger under 0.3 um off a 10 nm step without contacts
    if "ng" in device["options"] and "w" in params:
        finger = params["w"] / int(device["options"]["ng"])
        nanometres = finger * 1000
        if finger < 0.3 and (abs(nanometres - round(nanometres)) > 1e-6 or round(nanometres) % 10):
            raise DeviceError(f"{request.describe()}: a finger of {finger} um under 0.3 um must be a multiple of 10 nm")
    for name, least in device["least"].items():
        if name in params and params[name] < least - 1e-9:
            raise DeviceError(f"{request.describe()}: {name} is below the kit's minimum of {least} um")


def check_not_empty(path, request):
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1 or tops[0].bbox().empty():
        raise DeviceError(f"the device generator gave an empty cell for {request.describe()}")
    if abs(layout.dbu - 0.001) > 1e-12:
        raise DeviceError(f"unexpected database unit {layout.dbu} in the layout of {request.describe()}")
