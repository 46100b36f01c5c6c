BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15


def thermal_voltage(temp_c):
    if not temp_c > -ZERO_CELSIUS:
        raise ValueError(f"temperature {temp_c} C is at or below absolute zero")
    return BOLTZMANN * (temp_c + ZERO_CELSIUS) / CHARGE
