"""ECG lead filter: specification, sections, capacitor ratios and the z model"""


class DesignError(ValueError):
    """The specification can't be read, or the design misses one of its own bounds."""
