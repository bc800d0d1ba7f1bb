"""Sizing as code: square-law equations with parameters measured on the kit's own devices."""
