"""Lookup-table model of Cruvia's interpolating amplifier and reference string."""


class ModelError(Exception):
    pass
