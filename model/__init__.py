"""Python model of the Class-E PA: switch, coil, output network, periodic steady state and wake-up envelope."""
