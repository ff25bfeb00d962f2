from dataclasses import dataclass, field
from pathlib import Path

import yaml


class SpecError(Exception):
    pass


@dataclass
class Spec:
    path: Path
    kit: str
    supply: dict
    corners: list
    rows: list
    detector: dict
    bus: dict
    start: dict = field(default_factory=dict)


def load(path, limits=None):
    path = Path(path)
    try:
        data = yaml.safe_load(path.read_text())
    except OSError as error:
        raise SpecError(f"{path}: can't be read: {error.strerror}") from None
    except yaml.YAMLError as error:
        raise SpecError(f"{path}: not valid YAML: {error}") from None
    return Spec(path=path, kit=data["kit"], supply=data["supply"], corners=data["corners"],
                rows=data["rows"], detector=data["detector"], bus=data["bus"],
                start=data.get("start", {}))
