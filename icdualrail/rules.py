"""Rule table"""

import math
import tomllib
from pathlib import Path

TABLE = Path(__file__).resolve().parent.parent / "rules" / "sg13g2.toml"


class RuleError(Exception):
    """A rule table that is missing, garbled or lacks a rule."""


class RuleTable:
    """The IHP SG13G2 rules that the generator draws to, in um."""

    def __init__(self, path=TABLE):
        self.path = Path(path)
        try:
            data = tomllib.loads(self.path.read_text())
        except FileNotFoundError:
            raise RuleError(f"rule table {self.path} is missing") from None
        except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
            raise RuleError(f"rule table {self.path} is garbled: {error}") from None

        # check every entry before anything is drawn from it
        self.grid = data.get("grid")
        if not isinstance(self.grid, (int, float)) or self.grid <= 0:
            raise RuleError(f"rule table {self.path} has no positive grid")
        rules = data.get("rule")
        if not isinstance(rules, dict) or not rules:
            raise RuleError(f"rule table {self.path} has no rules")
        self.values = {}
        self.sources = {}
        for name, entry in rules.items():
            value = entry.get("value") if isinstance(entry, dict) else None
            if not isinstance(value, (int, float)) or isinstance(value, bool) or value < 0:
                raise RuleError(f"rule table {self.path}: {name} has no valid value")
            if not isinstance(entry.get("source"), str):
                raise RuleError(f"rule table {self.path}: {name} names no source")
            self.values[name] = float(value)
            self.sources[name] = entry["source"]

    def __getitem__(self, name):
        try:
            return self.values[name]
        except KeyError:
            raise RuleError(f"rule table {self.path} has no rule {name}") from None

    def __contains__(self, name):
        return name in self.values

    def up(self, value):
        """Round a length up to the manufacturing grid."""
        return round(math.ceil(round(value / self.grid, 6)) * self.grid, 6)

    def down(self, value):
        """Round a length down to the manufacturing grid."""
        return round(math.floor(round(value / self.grid, 6)) * self.grid, 6)


_default = None


def default():
    """Return the rule table of the repository, read once."""
    global _default
    if _default is None:
        _default = RuleTable()
    return _default
