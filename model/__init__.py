"""Read-path model of eldcol: bitline development, sense offset and noise."""
