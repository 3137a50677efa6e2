from birsta.textfile import InputError, read_table

__all__ = ["InputError", "read_table"]
