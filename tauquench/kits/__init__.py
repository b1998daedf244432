"""Kit map: device names, supplies, corner libraries and tool entry points per process."""

import os
import shutil
import tomllib
from dataclasses import dataclass
from pathlib import Path

KIT_DIR = Path(__file__).parent
ROLES = ("thick_nmos", "thick_pmos", "core_nmos", "core_pmos")


class KitError(Exception):
    pass


@dataclass
class Kit:
    name: str
    table: dict
    pdk_root: Path

    @property
    def pdk_dir(self) -> Path:
        return self.pdk_root / self.table["pdk"]

    def path(self, relative: str) -> Path:
        return self.pdk_dir / relative

    def device(self, role: str) -> dict:
        try:
            return self.table["devices"][role]
        except KeyError:
            raise KitError(f"kit {self.name}: no device role '{role}'") from None

    def model(self, role: str) -> str:
        return self.device(role)["model"]

    def supply(self, name: str) -> dict:
        try:
            return self.table["supplies"][name]
        except KeyError:
            raise KitError(f"kit {self.name}: no supply '{name}'") from None

    def rating(self, device_class: str) -> float:
        try:
            return float(self.table["ratings"][device_class]["volts"])
        except KeyError:
            raise KitError(f"kit {self.name}: no rating for device class '{device_class}'") from None

    def layout(self) -> dict:
        """The [layout] rules, with the kit's Magic layer names under 'layers'."""
        if "layout" not in self.table:
            raise KitError(f"kit {self.name} has no [layout] table")
        return {**self.table["layout"], "layers": dict(self.table["magic"]["layers"]),
                "namespace": self.table["magic"]["namespace"]}

    def env(self) -> dict:
        """Environment a simulation of this kit needs."""
        values = {"PDK_ROOT": str(self.pdk_root)}
        values.update(self.table.get("env", {}))
        return values

    def model_lines(self, process: str) -> list[str]:
        """Deck lines that load every model of the kit at one process corner."""
        models = self.table["models"]
        section = models["corners"].get(process)
        if section is None:
            raise KitError(f"kit {self.name}: no model section for process '{process}'")
        files = [models[key] for key in ("lib", "lib_hv", "lib_lv") if models.get(key)]
        return [f".lib {self.path(file)} {section}" for file in files]

    def prepare_run_dir(self, folder) -> None:
        """Copy what a deck of this kit needs beside it (SG13G2 loads its OSDI models from .spiceinit)."""
        spiceinit = self.table["models"].get("spiceinit")
        if spiceinit:
            shutil.copy(self.path(spiceinit), Path(folder) / ".spiceinit")

    def paths(self):
        """Every file of the kit that the map names, as (key, absolute path)."""
        found = []
        models = self.table["models"]
        for key in ("lib", "lib_hv", "lib_lv", "spiceinit"):
            if models.get(key):
                found.append((f"models.{key}", self.path(models[key])))
        for section in ("drc", "lvs"):
            for key, value in self.table.get(section, {}).items():
                found.append((f"{section}.{key}", self.path(value)))
        return found


def locked_corners(kit_name: str, root: str | os.PathLike | None = None) -> list[dict]:
    """The corners of the project's copy of the locked limits file, in its order."""
    path = Path(root or Path.cwd()) / "signoff" / f"{kit_name}.limits.toml"
    if not path.is_file():
        raise KitError(f"no locked limits file {path}")
    with open(path, "rb") as handle:
        return tomllib.load(handle)["corner"]


def available() -> list[str]:
    return sorted(p.stem for p in KIT_DIR.glob("*.toml"))


def load(name: str, pdk_root: str | os.PathLike | None = None, check_paths: bool = True) -> Kit:
    if name not in available():
        raise KitError(f"unknown kit '{name}': the kit map has {', '.join(available())}")
    file = KIT_DIR / f"{name}.toml"
    try:
        with open(file, "rb") as handle:
            table = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"kit {name}: {file.name} does not parse: {error}") from None
    if pdk_root is None:
        pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    kit = Kit(name=name, table=table, pdk_root=Path(pdk_root))
    if check_paths:
        missing = [f"{key} -> {path}" for key, path in kit.paths() if not path.exists()]
        if missing:
            raise KitError(f"kit {name}: files missing under PDK_ROOT: " + "; ".join(missing))
    return kit
