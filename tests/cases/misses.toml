# Generated networks whose exhaustive check fails; each stays as a listed miss with its reason.
