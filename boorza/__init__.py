"""BOORZA stage measurements: raw-file reader, conversion extraction and residue fit."""


class BoorzaError(Exception):
    """A measurement could not be made from its input."""
