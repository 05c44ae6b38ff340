"""The phase-domain model of the tripler's loop: fit (model/fit.py), reference phase step (model/step.py), cold start with the controller (model/start.py)."""
