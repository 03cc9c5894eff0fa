"""Design equations, device tables and the OTA3 design point."""
