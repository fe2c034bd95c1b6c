"""Driver and interconnect timing models for the IHP SG13G2 sequential cells."""
