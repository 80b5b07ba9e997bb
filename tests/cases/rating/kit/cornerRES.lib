* Rating post script case: stands in for the kit's resistor corner library, whose folder is read
