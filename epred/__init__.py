"""Wire-aware stage delays for the IHP SG13G2 standard cells."""
