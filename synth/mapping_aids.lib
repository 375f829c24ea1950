library ("mapping_aids") {
  /* Cells that ABC's mapper needs and no written library holds. They carry no timing and an area of 1000, so the
     mapper takes a written cell wherever one fits, and a mapping that uses an aid fails. */
  cell ("mapping_aid_inv") {
    area : 1000;
    pin ("A") {
      direction : "input";
    }
    pin ("Y") {
      direction : "output";
      function : "!A";
    }
  }
  cell ("mapping_aid_buf") {
    area : 1000;
    pin ("A") {
      direction : "input";
    }
    pin ("Y") {
      direction : "output";
      function : "A";
    }
  }
  cell ("mapping_aid_nand2") {
    area : 1000;
    pin ("A") {
      direction : "input";
    }
    pin ("B") {
      direction : "input";
    }
    pin ("Y") {
      direction : "output";
      function : "!(A&B)";
    }
  }
}
