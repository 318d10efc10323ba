"""kabrbl measurements, margins and model."""
