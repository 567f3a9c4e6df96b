# Comparator: kickback bench input off the trip point

The kickback bench meant to hold the input 2 mV either side of the trip point, yet comp stayed low in both runs.

## Cause

The replica source was set to vdd - 409 mV, but the divider's 13 µA also drops across the 800 Ω source resistor. That lowers rep_c by about 10 mV and adds about 3.5 mV to the sense step, so both runs sat on the same side of the trip.

## Fix

The bench solves the operating point first and trims the replica source so that the input sits 3 mV either side of the trip point. Each run prints the input it reached, and comp holds each level for all twenty decisions.
