"""Goava's loop: the discrete-time prototype, its continuous-time two-channel form, and a loop simulator."""
