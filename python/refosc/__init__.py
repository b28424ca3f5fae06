"""Reference oscillator measurement tools."""
