# ---------------------------------------------------------------------------
# model.py : characterised cell, as the Liberty writer takes it
# ---------------------------------------------------------------------------
from dataclasses import dataclass, field


@dataclass
class Header:
    library: str
    time_unit: str
    capacitance_unit: tuple
    voltage_unit: str
    current_unit: str
    leakage_power_unit: str
    pulling_resistance_unit: str
    voltage: float
    temperature: float
    process: float
    operating_conditions: str
    input_threshold_rise: float
    input_threshold_fall: float
    output_threshold_rise: float
    output_threshold_fall: float
    slew_lower_rise: float
    slew_lower_fall: float
    slew_upper_rise: float
    slew_upper_fall: float
    slew_derate: float
    delay_slews: list
    delay_loads: list
    constraint_constrained_slews: list
    constraint_related_slews: list
    mpw_slews: list
    max_transition: float

    @property
    def time_scale(self):
        return {"1ps": 1e-12, "1ns": 1e-9}[self.time_unit]

    @property
    def capacitance_scale(self):
        value, unit = self.capacitance_unit
        return float(value) * {"ff": 1e-15, "pf": 1e-12}[unit.lower()]


@dataclass
class Table:
    index_1: list
    index_2: list
    values: list


@dataclass
class Arc:
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str = ""
    when: str = ""
    tables: dict = field(default_factory=dict)


@dataclass
class Pin:
    name: str
    direction: str
    capacitance: float = 0.0
    rise_capacitance: float = 0.0
    fall_capacitance: float = 0.0
    clock: bool = False
    function: str = ""
    attributes: dict = field(default_factory=dict)


@dataclass
class Group:
    kind: str
    variables: tuple
    attributes: dict


@dataclass
class CellModel:
    name: str
    area: float
    pins: list
    arcs: list
    group: Group
    attributes: dict = field(default_factory=dict)
