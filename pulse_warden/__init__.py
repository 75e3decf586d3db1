"""Radiation-hardening checks for standard cell layouts in KLayout."""
