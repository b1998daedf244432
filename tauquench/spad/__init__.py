import tomllib
from pathlib import Path

import jinja2

HERE = Path(__file__).parent
PARAMETER_FILE = HERE / "standin.toml"
TEMPLATE = "standin.spice.j2"

SUBCKT = "spad_standin"
PINS = ("CATHODE", "ANODE", "TRIG")

MODEL_KEYS = ("rs", "cj", "i_release", "vbd")
NUMERIC_KEYS = ("v_trigger", "r_on", "r_off", "release_width")


class StandinError(Exception):
    pass


def parameters(file: str | Path | None = None) -> dict:
    """Model and numerics values of the stand-in, as one flat table in SI units."""
    file = Path(file) if file else PARAMETER_FILE
    try:
        with open(file, "rb") as handle:
            table = tomllib.load(handle)
    except FileNotFoundError:
        raise StandinError(f"stand-in parameter file {file} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise StandinError(f"stand-in parameter file {file} does not parse: {error}") from None

    values = {}
    for section, keys in (("model", MODEL_KEYS), ("numerics", NUMERIC_KEYS)):
        for key in keys:
            try:
                value = table[section][key]
            except (KeyError, TypeError):
                raise StandinError(f"{file.name}: [{section}] has no '{key}'") from None
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
                raise StandinError(f"{file.name}: [{section}] {key} = {value!r} is not a positive number")
            values[key] = float(value)

    if values["r_on"] >= values["rs"]:
        raise StandinError(f"{file.name}: r_on must be well below rs")
    return values


def spice_number(value: float) -> str:
    return f"{value:.6g}"


def render(path: str | Path | None = None, file: str | Path | None = None) -> str:
    """Subcircuit text of the stand-in, also written to path when one is given."""
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(HERE),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    environment.filters["spice"] = spice_number
    text = environment.get_template(TEMPLATE).render(**parameters(file))
    if path is not None:
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return text
